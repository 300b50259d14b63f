* gatelabs__xnx2_1: DCVSL XOR-XNOR, X = A xor B, XN = !(A xor B), with input inverters
.SUBCKT gatelabs__xnx2_1 A B VGND VNB VPB VPWR X XN
* input inverters
XMNIA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPIA AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNIB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPIB BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* X pull-down: A.B and AN.BN
XMNX1 X B M1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNX2 M1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNX3 X BN M2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNX4 M2 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* XN pull-down: A.BN and AN.B
XMNXN1 XN BN M3 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNXN2 M3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNXN3 XN B M4 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMNXN4 M4 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
* cross-coupled loads
XMPX X XN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPXN XN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
