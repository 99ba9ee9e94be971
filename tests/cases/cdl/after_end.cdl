.SUBCKT after_end VPWR VGND VPB VNB
.ENDS after_end
.END
MMN0 VGND VGND VGND VNB nfet_01v8 w=0.42 l=0.15
