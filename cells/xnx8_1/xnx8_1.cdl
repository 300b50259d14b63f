* gatelabs__xnx8_1: XOR-XNOR module, X = A xor B, XN = !(A xor B); inverter AN = !A, each output a pass-device selection of A, AN, B with an n and a p device driving it at every input state
.SUBCKT gatelabs__xnx8_1 A B VGND VNB VPB VPWR X XN
* AN = !A
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* X: B = 1 passes AN, B = 0 passes A; A = 0 passes B (transmission gate AN / A)
XMNXB X B AN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPXB X B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNXT X AN B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPXT X A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XN: B = 1 passes A, B = 0 passes AN; A = 1 passes B (transmission gate A / AN)
XMNNB XN B A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPNB XN B AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNNT XN A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPNT XN AN B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
