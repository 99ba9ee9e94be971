* Y = !A, sized as a _2 drive; each device folds into two fingers of n 0.65 um and p 1.0 um
.SUBCKT op12_inv_2 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMN0 Y A VGND VNB nfet_01v8 m=1 w=1.3 l=0.15
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=2.0 l=0.15
.ENDS op12_inv_2
