# ha_1 lab skeleton: the ten devices of the reference, placed, nothing wired.
# n: the SUM inverter, then the pass pair B-[A]-XN-[B]-A, the TG nfet A-[XN]-COUT and the
#    pull-down COUT-[SUM]-VGND.
# p: the SUM inverter, the feedback pfet (gate SUM), the A.B stack over the pass
#    pair, the TG pfet A-[SUM]-COUT.
# Keep the devices; write the wiring in ha_1.route.
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : SUM XN@0.65 VGND . . . B A XN B A XN COUT SUM VGND
strip p w=0.64 : SUM XN@0.50 VPWR SUM@0.52 XN B ~M A VPWR . . . A SUM COUT
