* Y = !((A1 | A2) & B1)
.SUBCKT o21ai A1 A2 B1 Y VPWR VGND VPB VNB
MMNA1 sn A1 VGND VNB nfet_01v8 w=0.65 l=0.15
MMNA2 sn A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MMNB1 Y B1 sn VNB nfet_01v8 w=0.65 l=0.15
MMPA1 pa A1 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPA2 Y A2 pa VPB pfet_01v8 w=1.0 l=0.15
MMPB1 Y B1 VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS o21ai
