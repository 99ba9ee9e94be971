* Y = !(A | B) at twice the _1 drive, every device folded
.SUBCKT nor2_2 A B Y VPWR VGND VPB VNB
MMNA Y A VGND VNB nfet_01v8 w=1.3 l=0.15
MMNB Y B VGND VNB nfet_01v8 w=1.3 l=0.15
MMPA pa A VPWR VPB pfet_01v8 w=2.0 l=0.15
MMPB Y B pa VPB pfet_01v8 w=2.0 l=0.15
.ENDS nor2_2
