# lsup_2 lab skeleton: the reference's twelve devices placed, nothing wired: lsup_1's
# devices with the output inverter doubled (two fingers sharing X). See the lab sheet.
# Keep the devices; write the wiring in lsup_2.route.
cell gatelabs__lsup_2
template double
pins A:in X:out
strip n w=0.65 : . . . . VGND AB Q AB VGND A QB A VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . Q QB VPWR Q QB
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VPWR QB X QB VPWR
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VGND QB X QB VGND
