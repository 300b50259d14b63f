# ha_1, a second placement: the two blocks of the reference (cells/ha_1) swapped and each
# read from the other end. Left: the COUT pull-down, the TG nfet and the pass pair,
# VGND-[SUM]-COUT-[XN]-A-[B]-XN-[A]-B, with the TG pfet over the pull-down's SUM column.
# Right: the A.B stack and the SUM inverter, VGND-[B]-N-[A]-SUM-[XN]-VGND, under the
# feedback pfet, the pfet stack and the inverter pfet, VPWR-[SUM]-XN-[B]-M-[A]-VPWR-[XN]-SUM;
# the feedback pfet now overhangs the break on the left. Widths as the reference's (n 0.52,
# p 0.64 um, feedback pfet 0.52 um); 11 sites, as the reference.
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : VGND SUM COUT XN A B XN A B . . . VGND B ~N A SUM XN VGND
strip p w=0.64 : COUT SUM A . . . . . . . VPWR SUM@0.52 XN B ~M A VPWR XN SUM
