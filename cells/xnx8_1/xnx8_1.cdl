* gatelabs__xnx8_1: XOR-XNOR module, X = A xor B, XN = !(A xor B); pass nfets + pfet stack + feedback pfet on XN, inverter X = !XN + nfet stack pulling X low at A = B = 1
.SUBCKT gatelabs__xnx8_1 A B VGND VNB VPB VPWR X XN
* pass nfets: XN = 0 when A != B
XMNA XN A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB XN B A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* pfet stack: XN = 1 when A = B = 0
XMPB XN B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMPA M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
* feedback pfet: restores XN = 1 when A = B = 1 (X = 0)
XMPF XN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.52 l=0.15
* nfet stack: pulls X low when A = B = 1, while XN is still at VDD - Vtn
XMNSA X A N VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNSB N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* output inverter X = !XN
XMNX X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15
.ENDS
