* X = A: an inverter into a _2 output inverter. Every finger is n 0.65 um and p 1.0 um, so the three gates share
* one diffusion on each side.
.SUBCKT op12_buf_2 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
MMN0 ab A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 ab A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMN1 X ab VGND VNB nfet_01v8 m=1 w=1.3 l=0.15
MMP1 X ab VPWR VPB pfet_01v8_hvt m=1 w=2.0 l=0.15
.ENDS op12_buf_2
