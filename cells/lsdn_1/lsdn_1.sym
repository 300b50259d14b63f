# lsdn_1: level down-shifter, X = A: A from the VPWR domain (1.8 V), X in the VDDL domain
# (1.0..1.8 V). Two inverters on VDDL: the first takes the high-swing A (its pfet is off
# at A = VPWR > VDDL), the second restores X. Both pfets share one VDDL well island.
# row 0: the two inverters, nfets under their pfets; the island's tap goes in row 1.
cell gatelabs__lsdn_1
template double
pins A:in X:out
strip n w=0.42 : . . . . . . . . . . . . AN A VGND AN X
strip p w=1.00 : . . . . . . . . . . . . AN A VDDL AN X
