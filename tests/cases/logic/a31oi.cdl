* Y = !((A1 & A2 & A3) | B1)
.SUBCKT a31oi A1 A2 A3 B1 Y VPWR VGND VPB VNB
MMNA1 Y A1 n1 VNB nfet_01v8 w=0.65 l=0.15
MMNA2 n1 A2 n2 VNB nfet_01v8 w=0.65 l=0.15
MMNA3 n2 A3 VGND VNB nfet_01v8 w=0.65 l=0.15
MMNB1 Y B1 VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA1 sp A1 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPA2 sp A2 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPA3 sp A3 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB1 Y B1 sp VPB pfet_01v8 w=1.0 l=0.15
.ENDS a31oi
