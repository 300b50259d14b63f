# isolo_1: isolation cell clamping low, X = A & !SLEEP (the kit's inputiso0p function):
# while SLEEP is high, X holds 0 whatever the powered-down domain leaves on A.
# One run in row 0: the A inverter (AN), then a NOR of AN and SLEEP (nfets in parallel
# sharing X, pfets in series through ~M). Row 1 stays free in the double-height frame.
cell gatelabs__isolo_1
template double
pins A:in SLEEP:in X:out
strip n w=0.42 : AN A VGND AN X SLEEP VGND
strip p w=0.84 : AN A VPWR AN ~M SLEEP X
