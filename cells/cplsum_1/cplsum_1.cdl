* gatelabs__cplsum_1: CPL sum, S = H xor CIN; lvt pass nfets PN = H ? CIN : !CIN, S = !PN, restorer pfet on PN
.SUBCKT gatelabs__cplsum_1 H HN CIN VGND VNB VPB VPWR S
* complementary pass variable CINN = !CIN
XMNI CINN CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XMPI CINN CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* low-threshold nfet pass network selected by H / HN
XMNH PN H CIN VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XMNL PN HN CINN VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
* output inverter and level restorer
XMNS S PN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
XMPS S PN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15
XMPR PN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
