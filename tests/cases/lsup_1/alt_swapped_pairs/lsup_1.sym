# lsup_1, a second placement: in row 0 the A fingers (on QB) come before the AB fingers
# (on Q), the reverse of the reference (cells/lsup_1); the VDDL inverter stays at the
# right end of the run, so its well island is where the reference's is. In row 1 the
# cross-coupled loads and the output inverter are mirrored (QB and X on their left).
# Widths as the reference's; 18 sites, as the reference.
cell gatelabs__lsup_1
template double
pins A:in X:out
strip n w=0.65 : . . . . VGND A QB A VGND AB Q AB VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . QB Q VPWR QB Q
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . X QB VPWR
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . X QB VGND
