* gatelabs__tgmaj_1: TG carry, COUT = H ? CIN : A (= A.HN + CIN.H), HN the complement of H
.SUBCKT gatelabs__tgmaj_1 A CIN H HN VGND VNB VPB VPWR COUT
* TG passing A while H=0
XMNA A HN COUT VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPA COUT H A VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* TG passing CIN while H=1
XMNC COUT H CIN VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMPC CIN HN COUT VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
