# lsup_1 lab skeleton: the reference's ten devices placed, nothing wired.
# row 0: one n run (VGND | AB fingers on Q | A fingers on QB | inverter nfet on AB) and,
#        over the inverter nfet's gate, the VDDL inverter pfet. The generator draws its
#        well island, taps it and drops VDDL onto it from the met2 strip.
# row 1: the cross-coupled VPWR loads (Q gated by QB, QB gated by Q) and the output
#        inverter, clear of the VDDL island.
# Keep the devices; write the wiring in lsup_1.route.
cell gatelabs__lsup_1
template double
pins A:in X:out
strip n w=0.65 : . . . . VGND AB Q AB VGND A QB A VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . Q QB VPWR Q QB
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VPWR QB X
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VGND QB X
