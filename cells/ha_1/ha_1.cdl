* gatelabs__ha_1: half adder, SUM = A xor B, COUT = A.B; XN = !(A xor B) from pass nfets, a pfet stack and a feedback pfet; SUM = !XN; COUT = XN ? A : 0
.SUBCKT gatelabs__ha_1 A B VGND VNB VPB VPWR COUT SUM
* pass nfets: XN = 0 when A != B
XMNA XN A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB XN B A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* pfet stack: XN = 1 when A = B = 0
XMPB XN B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPA M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* feedback pfet: restores XN = 1 when A = B = 1 (SUM = 0)
XMPF XN SUM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
* nfet stack: pulls SUM low when A = B = 1, while XN is still at VDD - Vtn
XMNSA SUM A N VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNSB N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* SUM = !XN
XMNS SUM XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS SUM XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* COUT = XN ? A : 0: transmission gate passing A, pull-down while SUM = 1
XMNT COUT XN A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPT COUT SUM A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNC COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ENDS
