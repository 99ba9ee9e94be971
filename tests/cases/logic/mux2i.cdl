* Y = !(S ? A1 : A0): an inverter for S and two tristate branches onto Y
.SUBCKT mux2i A0 A1 S Y VPWR VGND VPB VNB
MMNS sb S VGND VNB nfet_01v8 w=0.42 l=0.15
MMPS sb S VPWR VPB pfet_01v8 w=0.64 l=0.15
MMN0 Y A0 n0 VNB nfet_01v8 w=0.65 l=0.15
MMN1 n0 sb VGND VNB nfet_01v8 w=0.65 l=0.15
MMN2 Y A1 n1 VNB nfet_01v8 w=0.65 l=0.15
MMN3 n1 S VGND VNB nfet_01v8 w=0.65 l=0.15
MMP0 Y A0 p0 VPB pfet_01v8 w=1.0 l=0.15
MMP1 p0 S VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP2 Y A1 p1 VPB pfet_01v8 w=1.0 l=0.15
MMP3 p1 sb VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS mux2i
