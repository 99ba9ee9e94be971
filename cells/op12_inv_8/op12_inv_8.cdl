* Y = !A, sized as an _8 drive with standard-threshold pull-ups, where speed counts; each device folds into eight
* fingers of n 0.65 um and p 1.0 um
.SUBCKT op12_inv_8 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMN0 Y A VGND VNB nfet_01v8 m=1 w=5.2 l=0.15
MMP0 Y A VPWR VPB pfet_01v8 m=1 w=8.0 l=0.15
.ENDS op12_inv_8
