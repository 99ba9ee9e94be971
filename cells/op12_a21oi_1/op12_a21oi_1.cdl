* Y = !((A1 & A2) | B1), sized as a _1 drive
.SUBCKT op12_a21oi_1 A1 A2 B1 Y VPWR VGND VPB VNB
*.PININFO A1:I A2:I B1:I Y:O VPWR:P VGND:G VPB:P VNB:G
MMNA1 Y A1 sn VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNA2 sn A2 VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNB1 Y B1 VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPA1 sp A1 VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPA2 sp A2 VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMPB1 Y B1 sp VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_a21oi_1
