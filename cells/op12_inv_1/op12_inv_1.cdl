* Y = !A, sized as a _1 drive
.SUBCKT op12_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_inv_1
