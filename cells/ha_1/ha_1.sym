# ha_1: half adder, SUM = A xor B, COUT = A.B, from the xnx8_1 module plus three devices.
# XN = !(A xor B): two pass nfets (B passes A, A passes B) for its 0s, a pfet stack A.B
# for its 1 at A = B = 0, a feedback pfet gated by SUM restoring it at A = B = 1; an
# inverter drives SUM = !XN. COUT = XN ? A : 0: a transmission gate (nfet XN, pfet SUM)
# passes A while A = B, an nfet gated by SUM pulls COUT low while A != B. Ten devices.
# n: the SUM inverter, then one pitch apart the pass pair B-[A]-XN-[B]-A, which shares A
#    with the TG nfet A-[XN]-COUT and the pull-down COUT-[SUM]-VGND.
# p: the SUM inverter, the feedback pfet, the A.B stack over the pass pair, and the TG
#    pfet A-[SUM]-COUT over the pull-down's gate column.
# The SUM inverter is skewed (n 0.65, p 0.50) so XN's reduced high level (VDD - Vtn
# before the feedback pfet, w 0.52, finishes it) switches it early.
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : SUM XN@0.65 VGND . . . B A XN B A XN COUT SUM VGND
strip p w=0.64 : SUM XN@0.50 VPWR SUM@0.52 XN B ~M A VPWR . . . A SUM COUT
