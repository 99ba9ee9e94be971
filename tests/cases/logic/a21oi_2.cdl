* Y = !((A1 & A2) | B1) at twice the _1 drive, every device folded
.SUBCKT a21oi_2 A1 A2 B1 Y VPWR VGND VPB VNB
MMNA1 Y A1 sn VNB nfet_01v8 w=1.3 l=0.15
MMNA2 sn A2 VGND VNB nfet_01v8 w=1.3 l=0.15
MMNB1 Y B1 VGND VNB nfet_01v8 w=1.3 l=0.15
MMPA1 sp A1 VPWR VPB pfet_01v8 w=2.0 l=0.15
MMPA2 sp A2 VPWR VPB pfet_01v8 w=2.0 l=0.15
MMPB1 Y B1 sp VPB pfet_01v8 w=2.0 l=0.15
.ENDS a21oi_2
