* Y = !(A | B)
.SUBCKT nor2 A B Y VPWR VGND VPB VNB
MMNA Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MMNB Y B VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA mid A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB Y B mid VPB pfet_01v8 w=1.0 l=0.15
.ENDS nor2
