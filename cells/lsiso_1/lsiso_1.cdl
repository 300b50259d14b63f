* gatelabs__lsiso_1: level up-shifter with isolation clamp, X = A & !SLEEP; A swings 0..VDDL,
* SLEEP and X swing 0..VPWR
.SUBCKT gatelabs__lsiso_1 A SLEEP VDDL VGND VNB VPWR X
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
* output NOR of QB and SLEEP
XMNO1 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNO2 X QB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPO1 M SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMPO2 X QB M VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
