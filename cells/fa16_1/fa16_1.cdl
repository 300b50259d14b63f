* gatelabs__fa16_1: hybrid full adder, 18 devices (the H inverter's pfet in two fingers). H = A xor B and HN = !H (pass nfets, pfet stack, feedback pfet, inverter, nfet stack pulling H low at A = B = 1); SUM = H ? !CIN : CIN; COUT = H ? CIN : A
.SUBCKT gatelabs__fa16_1 A B CIN VGND VNB VPB VPWR COUT SUM
* XOR-XNOR module: HN = 0 when A != B (pass nfets), HN = 1 when A = B = 0 (stack)
XMNA HN A B VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNB HN B A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPB HN B M VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
XMPA M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
* feedback pfet restores HN = 1 when A = B = 1; inverter H = !HN, its pfet in two fingers:
* with A = B = CIN = 0, SUM rises through it and the SUM inverter's pfet in series
XMPF HN H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMNH H HN VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPH1 H HN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMPH2 H HN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* nfet stack: pulls H low when A = B = 1, while HN is still at VDD - Vtn
XMNSA H A N VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMNSB N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* sum: TG passes CIN while H = 0; inverter on CIN between H and HN while H = 1
XMNS CIN HN SUM VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPS CIN H SUM VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNI SUM CIN HN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPI SUM CIN H VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* carry: TG passes CIN while H = 1, TG passes A while H = 0
XMNC COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPC COUT HN CIN VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMNA2 COUT HN A VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPA2 COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
