* gatelabs__isolo_1: isolation cell clamping low, X = A & !SLEEP
.SUBCKT gatelabs__isolo_1 A SLEEP VGND VNB VPB VPWR X
* input inverter
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPI AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* NOR of AN and SLEEP
XMN1 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 M AN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 X SLEEP M VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
