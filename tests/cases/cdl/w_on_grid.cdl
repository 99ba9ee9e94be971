.SUBCKT w_on_grid A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMN0 Y A VGND VNB nfet_01v8 w=0.655 l=0.15
MMP0 Y A VPWR VPB pfet_01v8 m=1 w=1.0 l=0.15
.ENDS w_on_grid
