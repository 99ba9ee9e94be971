.SUBCKT unknown_model A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
MMP0 Y A VPWR VPB pfet_01v8 m=1 w=1.0 l=0.15
.ENDS unknown_model
