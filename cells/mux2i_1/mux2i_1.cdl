* gatelabs__mux2i_1: Y = !(S ? A1 : A0); TG mux into node M, S inverter SB, output inverter
.SUBCKT gatelabs__mux2i_1 A0 A1 S VGND VNB VPB VPWR Y
* S inverter
XMNS SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPS SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* TG passing A1 while S=1
XMN1 A1 S M VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP1 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* TG passing A0 while S=0
XMN0 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMP0 A0 S M VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output inverter
XMNY VGND M Y VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMPY VPWR M Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ENDS
