# lsiso_1: up-shifter with an isolation clamp, X = A & !SLEEP: A from the VDDL domain,
# SLEEP and X in the VPWR domain. lsup_1's shifter core (VDDL inverter in its own well
# island, two nfet fingers each against the cross-coupled VPWR loads); the output
# inverter becomes a NOR of QB and SLEEP, so X holds 0 while SLEEP is high, whatever
# the powered-down VDDL domain leaves on A.
# row 0: the input side, as in lsup_1.
# row 1: the loads, then the NOR (nfets in parallel on X, pfets in series through ~M),
# SLEEP's gate in the last gate column. This copy of the reference source is routed by a
# script that closes SLEEP in on purpose (see lsiso_1.route here).
cell gatelabs__lsiso_1
template double
pins A:in SLEEP:in X:out
strip n w=0.65 : . . . . VGND AB Q AB VGND A QB A VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . Q QB VPWR Q QB
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . X QB ~M SLEEP VPWR
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VGND QB X SLEEP VGND
