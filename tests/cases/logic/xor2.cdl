* X = A ^ B: inverters for both inputs and a complementary XOR stage
.SUBCKT xor2 A B X VPWR VGND VPB VNB
MMNIA An A VGND VNB nfet_01v8 w=0.65 l=0.15
MMPIA An A VPWR VPB pfet_01v8 w=1.0 l=0.15
MMNIB Bn B VGND VNB nfet_01v8 w=0.65 l=0.15
MMPIB Bn B VPWR VPB pfet_01v8 w=1.0 l=0.15
MMN1 X A n1 VNB nfet_01v8 w=0.65 l=0.15
MMN2 n1 B VGND VNB nfet_01v8 w=0.65 l=0.15
MMN3 X An n2 VNB nfet_01v8 w=0.65 l=0.15
MMN4 n2 Bn VGND VNB nfet_01v8 w=0.65 l=0.15
MMP1 X A p1 VPB pfet_01v8 w=1.0 l=0.15
MMP2 p1 Bn VPWR VPB pfet_01v8 w=1.0 l=0.15
MMP3 X An p2 VPB pfet_01v8 w=1.0 l=0.15
MMP4 p2 B VPWR VPB pfet_01v8 w=1.0 l=0.15
.ENDS xor2
