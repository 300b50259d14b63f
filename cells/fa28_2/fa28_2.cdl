* gatelabs__fa28_2: 28-transistor complementary mirror full adder, x2 drive. CN = !COUT from A.B + CIN.(A+B); SN = !SUM from A.B.CIN + CN.(A+B+CIN); the p networks mirror the n networks; SUM = !SN, COUT = !CN
.SUBCKT gatelabs__fa28_2 A B CIN VGND VNB VPB VPWR COUT SUM
* output inverters, each in two fingers (x2)
XMNS1 SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNS2 SUM SN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS1 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPS2 SUM SN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNC1 COUT CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNC2 COUT CN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPC1 COUT CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPC2 COUT CN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* sum pull-down: A.B.CIN stack, and CN in series with A || B || CIN
XMN1 S1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 S2 B S1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 SN CIN S2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN4 SN CN S3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN5 S3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN6 S3 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN7 S3 CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* carry pull-down: A.B stack, and CIN in series with A || B
XMN8 C1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN9 CN B C1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN10 CN CIN C2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN11 C2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN12 C2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* sum pull-up (mirror)
XMP1 T1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP2 T2 B T1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP3 SN CIN T2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP4 SN CN T3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP5 T3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP6 T3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP7 T3 CIN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* carry pull-up (mirror)
XMP8 D1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP9 CN B D1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP10 CN CIN D2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP11 D2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMP12 D2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
