* gatelabs__cplsum_1: CPL-style sum, S = H xor CIN; PN = H ? CIN : !CIN (TG + clocked inverter), S = !PN
.SUBCKT gatelabs__cplsum_1 H HN CIN VGND VNB VPB VPWR S
* transmission gate passing CIN onto PN while H=1
XMNH PN H CIN VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPH PN HN CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* clocked inverter driving PN = !CIN while H=0
XMN1 PN CIN XN VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMN2 XN HN VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 PN CIN XP VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 XP H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMNS S PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPS S PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
