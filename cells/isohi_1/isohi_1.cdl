* gatelabs__isohi_1: isolation cell clamping high, X = A | SLEEP
.SUBCKT gatelabs__isohi_1 A SLEEP VGND VNB VPB VPWR X
* NOR of A and SLEEP
XMN1 XN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 XN SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP2 XN SLEEP M VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* output inverter
XMNO X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
