* X = A & B: a NAND2 into an inverter of another size
.SUBCKT and2 A B X VPWR VGND VPB VNB
MMNA nd A s1 VNB nfet_01v8 w=0.42 l=0.15
MMNB s1 B VGND VNB nfet_01v8 w=0.42 l=0.15
MMPA nd A VPWR VPB pfet_01v8 w=0.42 l=0.15
MMPB nd B VPWR VPB pfet_01v8 w=0.42 l=0.15
MMNX X nd VGND VNB nfet_01v8 w=0.65 l=0.15
MMPX X nd VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS and2
