* Mirror full adder: COUT = majority of A, B and CIN, SUM = A ^ B ^ CIN.
* The carry stage makes cb = !COUT. The sum stage makes sb = !SUM as !(A&B&CIN | cb&(A|B|CIN)).
* Both stages are mirrors, so each pull-up has the pull-down's graph; inverters drive COUT and SUM.
.SUBCKT op12_fa_1 A B CIN COUT SUM VPWR VGND VPB VNB
*.PININFO A:I B:I CIN:I COUT:O SUM:O VPWR:P VGND:G VPB:P VNB:G
MMNC1 cb A nc1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNC2 nc1 B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNC3 cb CIN nc2 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNC4 nc2 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNC5 nc2 B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPC1 cb A pc1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPC2 pc1 B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPC3 cb CIN pc2 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPC4 pc2 A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPC5 pc2 B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMNS1 sb cb ns1 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS2 ns1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS3 ns1 B VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS4 ns1 CIN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS5 sb A ns2 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS6 ns2 B ns3 VNB nfet_01v8 m=1 w=0.42 l=0.15
MMNS7 ns3 CIN VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
MMPS1 sb cb ps1 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS2 ps1 A VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS3 ps1 B VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS4 ps1 CIN VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS5 sb A ps2 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS6 ps2 B ps3 VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMPS7 ps3 CIN VPWR VPB pfet_01v8_hvt m=1 w=0.42 l=0.15
MMNCO COUT cb VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPCO COUT cb VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMNSO SUM sb VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMPSO SUM sb VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
.ENDS op12_fa_1
