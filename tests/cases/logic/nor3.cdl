* Y = !(A | B | C): three pull-ups in series
.SUBCKT nor3 A B C Y VPWR VGND VPB VNB
MMNA Y A VGND VNB nfet_01v8 w=0.65 l=0.15
MMNB Y B VGND VNB nfet_01v8 w=0.65 l=0.15
MMNC Y C VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA pa A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB pb B pa VPB pfet_01v8 w=1.0 l=0.15
MMPC Y C pb VPB pfet_01v8 w=1.0 l=0.15
.ENDS nor3
