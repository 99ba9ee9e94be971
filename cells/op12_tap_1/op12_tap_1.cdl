* well and substrate tap: VPB joins VPWR and VNB joins VGND through the tap diffusions
.SUBCKT op12_tap_1 VPWR VGND VPB VNB
*.PININFO VPWR:P VGND:G VPB:P VNB:G
.ENDS op12_tap_1
