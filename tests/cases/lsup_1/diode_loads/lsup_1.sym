# Damaged copy of cells/lsup_1: the cross-coupled VPWR loads drawn diode-connected, each
# gated by its own drain (Q by Q, QB by QB) instead of by the other side. The outputs
# still flip with full swing, but the load on the pulled-down side never turns off: a
# static current flows from VPWR at every point of the sweep.
# lsup_1: DCVSL up-shifter, X = A, A from the VDDL domain (1.0..1.8 V) into VPWR (VDDH, 1.8 V).
# The input inverter (AB = !A) runs on VDDL in its own well island; two fingers each of
# the input nfets (A pulls QB down, AB pulls Q down) fight the cross-coupled VPWR pfet
# loads (Q gated by QB, QB gated by Q); the output inverter X = !QB drives the load.
# row 0: the input side. One n run: AB fingers on Q, A fingers on QB, the inverter nfet;
#        the VDDL inverter pfet above it (the generator draws its well island, taps it
#        in row 1's p zone and drops VDDL from the met2 strip).
# row 1: beyond the island gap, the cross-coupled loads and the output inverter.
cell gatelabs__lsup_1
template double
pins A:in X:out
strip n w=0.65 : . . . . VGND AB Q AB VGND A QB A VGND A AB
strip p w=1.00 : . . . . . . . . . . . . VDDL A AB
strip p w=0.42 row=1 : . . . . . . . . . . . . . . . . . . . . . . Q Q VPWR QB QB
strip p w=0.84 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VPWR QB X
strip n w=0.65 row=1 : . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . VGND QB X
