* Y = !(A ^ B): a NAND of the inputs, then an OAI of the inputs and that NAND
.SUBCKT xnor2 A B Y VPWR VGND VPB VNB
MMN1 nd A n1 VNB nfet_01v8 w=0.65 l=0.15
MMN2 n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MMP1 nd A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP2 nd B VPWR VPB pfet_01v8 w=1.0 l=0.15
MMN3 Y nd sn VNB nfet_01v8 w=0.65 l=0.15
MMN4 sn A VGND VNB nfet_01v8 w=0.65 l=0.15
MMN5 sn B VGND VNB nfet_01v8 w=0.65 l=0.15
MMP3 Y nd VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP4 p3 A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP5 Y B p3 VPB pfet_01v8 w=1.0 l=0.15
.ENDS xnor2
