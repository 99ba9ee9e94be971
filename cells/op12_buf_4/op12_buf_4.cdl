* X = A: an input inverter of the _1 load into a _4 output inverter; the output devices fold into four fingers of
* n 0.65 um and p 1.0 um
.SUBCKT op12_buf_4 A X VPWR VGND VPB VNB
*.PININFO A:I X:O VPWR:P VGND:G VPB:P VNB:G
MMN0 ab A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
MMP0 ab A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
MMN1 X ab VGND VNB nfet_01v8 m=1 w=2.6 l=0.15
MMP1 X ab VPWR VPB pfet_01v8_hvt m=1 w=4.0 l=0.15
.ENDS op12_buf_4
