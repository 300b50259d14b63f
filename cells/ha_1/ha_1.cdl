* gatelabs__ha_1: half adder, SUM = A xor B, COUT = A.B; inverter AN = !A, SUM and XN pass-device selections of A, AN, B; COUT = XN ? A : 0
.SUBCKT gatelabs__ha_1 A B COUT SUM VGND VNB VPB VPWR
* AN = !A
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI AN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* SUM: B = 1 passes AN, B = 0 passes A; A = 0 passes B (transmission gate AN / A)
XMNSB SUM B AN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPSB SUM B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNST SUM AN B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPST SUM A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* XN: B = 1 passes A, B = 0 passes AN; A = 1 passes B (transmission gate A / AN)
XMNNB XN B A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPNB XN B AN VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNNT XN A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPNT XN AN B VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* COUT = XN ? A : 0: transmission gate passing A, pull-down while SUM = 1
XMNT COUT XN A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPT COUT SUM A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNC COUT SUM VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ENDS
