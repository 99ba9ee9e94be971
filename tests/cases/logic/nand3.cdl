* Y = !(A & B & C)
.SUBCKT nand3 A B C Y VPWR VGND VPB VNB
MMNA Y A s1 VNB nfet_01v8 w=0.65 l=0.15
MMNB s1 B s2 VNB nfet_01v8 w=0.65 l=0.15
MMNC s2 C VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA Y A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB Y B VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPC Y C VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS nand3
