* Y = !(A & B) at twice the _1 drive, every device folded
.SUBCKT nand2_2 A B Y VPWR VGND VPB VNB
MMNA Y A sn VNB nfet_01v8 w=1.3 l=0.15
MMNB sn B VGND VNB nfet_01v8 w=1.3 l=0.15
MMPA Y A VPWR VPB pfet_01v8 w=2.0 l=0.15
MMPB Y B VPWR VPB pfet_01v8 w=2.0 l=0.15
.ENDS nand2_2
