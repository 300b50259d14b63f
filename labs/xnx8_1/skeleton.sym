# xnx8_1 lab skeleton: the nine devices of the reference, placed, nothing wired.
# n: the X inverter and the A.B stack pulling X low, then the pass pair A-[B]-XN-[A]-B.
# p: the X inverter, the A.B stack, the feedback pfet (gate X).
# Keep the devices; write the wiring in xnx8_1.route.
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : VGND XN@0.65 X A ~N B VGND . . . A B XN A B
strip p w=0.64 : X XN@0.50 VPWR A@0.75 ~M B@0.75 XN X@0.52 VPWR
