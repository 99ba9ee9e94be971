* Half adder, the incrementer bit: COUT = A & B, SUM = A ^ B.
* ab = !(A & B) drives COUT through an inverter; sb = !((A | B) & ab) = !SUM drives SUM through an inverter.
.SUBCKT op12_ha_1 A B COUT SUM VPWR VGND VPB VNB
*.PININFO A:I B:I COUT:O SUM:O VPWR:P VGND:G VPB:P VNB:G
MMNA1 ab A na VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNA2 na B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPA1 ab A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPA2 ab B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMNS1 sb ab ns VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS2 ns A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS3 ns B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPS1 sb ab VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS2 sb A ps VPB pfet_01v8_hvt m=1 w=0.64 l=0.15
MMPS3 ps B VPWR VPB pfet_01v8_hvt m=1 w=0.64 l=0.15
MMNCO COUT ab VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPCO COUT ab VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMNSO SUM sb VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPSO SUM sb VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_ha_1
