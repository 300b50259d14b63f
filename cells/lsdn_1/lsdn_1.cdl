* gatelabs__lsdn_1: level down-shifter, X = A; A swings 0..VPWR, X swings 0..VDDL
.SUBCKT gatelabs__lsdn_1 A VDDL VGND VNB VPWR X
* VPWR: the main rail, which the cell only passes through (and taps its wells to)
* two inverters on the low supply (own well, tied to VDDL)
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 AN A VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X AN VDDL VDDL sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
.ENDS
