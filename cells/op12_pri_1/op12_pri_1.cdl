* Priority inhibit: GRANT = REQ & !KILL_IN, KILL_OUT = KILL_IN | REQ.
* nk = !(KILL_IN | REQ) drives KILL_OUT through an inverter, and GRANT = !(nk | KILL_IN).
.SUBCKT op12_pri_1 REQ KILL_IN GRANT KILL_OUT VPWR VGND VPB VNB
*.PININFO REQ:I KILL_IN:I GRANT:O KILL_OUT:O VPWR:P VGND:G VPB:P VNB:G
MMNK1 nk KILL_IN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNK2 nk REQ VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPK1 pk KILL_IN VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15
MMPK2 nk REQ pk VPB pfet_01v8_hvt m=1 w=0.64 l=0.15
MMNG1 GRANT nk VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNG2 GRANT KILL_IN VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPG1 pg KILL_IN VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPG2 GRANT nk pg VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMNKO KILL_OUT nk VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPKO KILL_OUT nk VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_pri_1
