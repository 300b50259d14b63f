# isohi_1: isolation cell clamping high, X = A | SLEEP (the kit's inputiso1p function):
# while SLEEP is high, X holds 1 whatever the powered-down domain leaves on A.
# One run in row 0: a NOR of SLEEP and A making XN (nfets in parallel sharing XN, pfets
# in series through ~M), then the output inverter (X from XN). Row 1 stays free.
cell gatelabs__isohi_1
template double
pins A:in SLEEP:in X:out
strip n w=0.42 : VGND SLEEP XN A VGND XN X
strip p w=0.84 : XN SLEEP ~M A VPWR XN X
