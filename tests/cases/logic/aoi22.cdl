* Y = !((A1 & A2) | (B1 & B2))
.SUBCKT aoi22 A1 A2 B1 B2 Y VPWR VGND VPB VNB
MMNA1 Y A1 sa VNB nfet_01v8 w=0.65 l=0.15
MMNA2 sa A2 VGND VNB nfet_01v8 w=0.65 l=0.15
MMNB1 Y B1 sb VNB nfet_01v8 w=0.65 l=0.15
MMNB2 sb B2 VGND VNB nfet_01v8 w=0.65 l=0.15
MMPA1 sp A1 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPA2 sp A2 VPWR VPB pfet_01v8 w=1.0 l=0.15
MMPB1 Y B1 sp VPB pfet_01v8 w=1.0 l=0.15
MMPB2 Y B2 sp VPB pfet_01v8 w=1.0 l=0.15
.ENDS aoi22
