* Y = !(A & B)
.SUBCKT nand2 A B Y VPWR VGND VPB VNB
MMNA Y A mid VNB nfet_01v8 w=0.65 l=0.15
MMNB mid B VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA Y A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB Y B VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS nand2
