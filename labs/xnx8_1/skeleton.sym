# xnx8_1 lab skeleton: the seven devices of the reference, placed, nothing wired.
# n: the X inverter, then the pass pair A-[B]-XN-[A]-B.
# p: the X inverter, the feedback pfet (gate X, narrow), the A.B stack over the pass pair.
# Keep the devices; write the wiring in xnx8_1.route.
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : X XN VGND . . . A B XN A B
strip p w=0.64 : X XN VPWR X@0.42 XN A ~M B VPWR . .
