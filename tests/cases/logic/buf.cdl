* X = A through two inverters
.SUBCKT buf A X VPWR VGND VPB VNB
MMN0 An A VGND VNB nfet_01v8 w=0.65 l=0.15
MMP0 An A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMN1 X An VGND VNB nfet_01v8 w=0.65 l=0.15
MMP1 X An VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS buf
