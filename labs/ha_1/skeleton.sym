# ha_1 lab skeleton: the twelve devices of the reference, placed, nothing wired.
# n: the SUM inverter and the A.B stack pulling SUM low, then the pass pair
#    B-[A]-XN-[B]-A, the TG nfet A-[XN]-COUT and the pull-down COUT-[SUM]-VGND.
# p: the SUM inverter, the A.B stack, the feedback pfet (gate SUM), the TG pfet
#    A-[SUM]-COUT.
# Keep the devices; write the wiring in ha_1.route.
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : VGND XN SUM A ~N B VGND . . . B A XN B A XN COUT SUM VGND
strip p w=0.64 : SUM XN VPWR A@0.64 ~M B@0.64 XN SUM@0.52 VPWR . . . . . . . A SUM COUT
