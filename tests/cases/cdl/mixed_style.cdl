.subckt mixed_style A B Y VPWR VGND
+ VPB VNB
xn0 net0 A VGND VNB sky130_fd_pr__nfet_01v8 W = 650n L = 150N
Xn1 Y B net0 VNB NFET_01V8 w=0.65u l=0.15u
mp0 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP1 Y B VPWR VPB pfet_01v8_hvt
+ w=0.42 l=0.15
.ends
.end
