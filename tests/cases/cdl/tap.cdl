.SUBCKT tap VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ENDS tap
