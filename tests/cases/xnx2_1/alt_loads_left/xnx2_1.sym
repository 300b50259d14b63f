# xnx2_1, a second placement: the reference's n run (cells/xnx2_1) read from the other
# end, B's inverter first and A's last, so the XN stacks come before the X stacks and the
# p inverter pair sits over the A / B gate columns 16 and 18 (the reference: B / A at 8
# and 10). The cross-coupled loads move beyond the left end of the run. Widths as the
# reference's (n 0.60, p 0.64 um); 14 sites, as the reference.
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.60 : . . . . BN B VGND AN ~M4 B XN BN ~M3 A VGND A ~M1 B X BN ~M2 AN VGND A AN
strip p w=0.64 : XN X VPWR XN X . . . . . . . . . AN A VPWR B BN
