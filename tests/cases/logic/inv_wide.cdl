* Y = !A with fingers folded from wide devices
.SUBCKT inv_wide A Y VPWR VGND VPB VNB
MMN0 Y A VGND VNB nfet_01v8 w=2.6 l=0.15
MMP0 Y A VPWR VPB pfet_01v8 w=4.0 l=0.15
.ENDS inv_wide
