# lsiso_1 lab skeleton: the reference's twelve devices placed, nothing wired: lsup_1's
# shifter core, and in row 1 a NOR of QB and SLEEP instead of the output inverter.
# Keep the devices; write the wiring in lsiso_1.route.
cell gatelabs__lsiso_1
template double
pins A:in SLEEP:in X:out
strip n w=0.65 : . . . . VGND AB Q AB VGND A QB A VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . Q QB VPWR Q QB
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . X QB ~M SLEEP VPWR
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VGND QB X SLEEP VGND
