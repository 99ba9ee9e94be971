* Tie-high HI and tie-low LO with no gate on a rail: each output holds the other's device on.
* Leakage settles the pair with HI high, where both devices conduct.
.SUBCKT op12_conb_1 HI LO VPWR VGND VPB VNB
*.PININFO HI:O LO:O VPWR:P VGND:G VPB:P VNB:G
MMPH HI LO VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMNL LO HI VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS op12_conb_1
