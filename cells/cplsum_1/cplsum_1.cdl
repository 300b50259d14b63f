* gatelabs__cplsum_1: CPL sum, S = H xor CIN; PN = H ? CIN : CINN, S = !PN, keeper on PN
.SUBCKT gatelabs__cplsum_1 H HN CIN VGND VNB VPB VPWR S
* CIN inverter
XMNC CINN CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPC CINN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* pass nfets
XMNH PN H CIN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNHN CINN HN PN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* output inverter
XMNS S PN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS S PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
* keeper: restores PN to VPWR while S=0
XMPK VPWR S PN VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
.ENDS
