# xnx8_1 lab skeleton: the seven devices of the reference, placed, nothing wired.
# n: the X inverter, then the pass pair A-[B]-XN-[A]-B.
# p: the X inverter, the feedback pfet (gate X), the A.B stack over the pass pair.
# Keep the devices; write the wiring in xnx8_1.route.
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : X XN@0.65 VGND . . . A B XN A B
strip p w=0.64 : X XN@0.50 VPWR X@0.52 XN A@0.75 ~M B@0.75 VPWR . .
