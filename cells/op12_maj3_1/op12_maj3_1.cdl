* X = majority of A, B and C: a mirror stage makes yb = !maj(A, B, C) and an inverter drives X.
* The pull-down conducts for A&B or C&(A|B); the pull-up is its mirror.
.SUBCKT op12_maj3_1 A B C X VPWR VGND VPB VNB
*.PININFO A:I B:I C:I X:O VPWR:P VGND:G VPB:P VNB:G
MMNA0 yb A sn1 VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNB0 sn1 B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNC0 yb C sn2 VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNA1 sn2 A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNB1 sn2 B VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPA0 yb A sp1 VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPB0 sp1 B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPC0 yb C sp2 VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPA1 sp2 A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPB1 sp2 B VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMNX X yb VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPX X yb VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_maj3_1
