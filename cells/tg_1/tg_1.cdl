* gatelabs__tg_1: transmission gate, Y follows A while EN=1 and EN_B=0
.SUBCKT gatelabs__tg_1 A EN EN_B VGND VNB VPB VPWR Y
XMN A EN Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y EN_B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
