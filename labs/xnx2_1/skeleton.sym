# xnx2_1 lab skeleton: the fourteen devices of the reference, placed, nothing wired.
# n (one run): inverter A (AN), stacks AN.BN and B.A on X, stacks A.BN and B.AN on XN,
#    inverter B (BN); the stack middles ~M1..~M4 are uncontacted.
# p: the input-inverter pfets over the B / A gate pair of the run, then the cross-coupled
#    loads beyond the n run (X gated by XN, XN gated by X).
# Keep the devices; write the wiring in xnx2_1.route.
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.60 : AN A VGND AN ~M2 BN X B ~M1 A VGND A ~M3 BN XN B ~M4 AN VGND B BN . . . .
strip p w=0.64 : . . . . . . BN B VPWR A AN . . . . . . . . . XN X VPWR XN X
