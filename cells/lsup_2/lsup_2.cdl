* gatelabs__lsup_2: DCVSL level up-shifter, X = A; A swings 0..VDDL, X swings 0..VPWR
.SUBCKT gatelabs__lsup_2 A VDDL VGND VNB VPWR X
* input inverter on the low supply (own well, tied to VDDL)
XMNI AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPI AB A VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
* differential pull-down, two fingers each
XMNQ1 Q AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNQ2 Q AB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNQB1 QB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNQB2 QB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* cross-coupled loads on the high supply (the cell taps its high-supply well: body = VPWR)
XMPQ Q QB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPQB QB Q VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter, two fingers each
XMNO X QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNO2 X QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO X QB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPO2 X QB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
