# ha_1: half adder, SUM = A xor B, COUT = A.B, from the xnx8_1 module plus three devices.
# XN = !(A xor B): two pass nfets (B passes A, A passes B) for its 0s, a pfet stack A.B
# for its 1 at A = B = 0, a feedback pfet gated by SUM restoring it at A = B = 1; an
# inverter drives SUM = !XN and an nfet stack A.B pulls SUM low at A = B = 1 (XN then
# sits at VDD - Vtn, near the inverter's switching point; without the stack SUM, and
# COUT behind the TG pfet gated by SUM, did not switch in time at ss -40 C).
# COUT = XN ? A : 0: a transmission gate (nfet XN, pfet SUM) passes A while A = B, an
# nfet gated by SUM pulls COUT low while A != B. Twelve devices.
# The SUM inverter is not skewed (n 0.52, p 0.64): with the stack it need not switch on
# XN's reduced high, and a higher switching point lets SUM rise, and the pull-down take
# COUT, earlier while A falls slowly (COUT follows A through the TG pfet until then; with
# n 0.65 / p 0.50 its fall transition at 1.5 ns input slew was 1.508 ns at ff 27 C,
# above max_transition 1.5).
# n: the SUM inverter and the A.B stack sharing SUM, VGND-[XN]-SUM-[A]-N-[B]-VGND; one
#    pitch apart the pass pair B-[A]-XN-[B]-A, which shares A with the TG nfet
#    A-[XN]-COUT and the pull-down COUT-[SUM]-VGND.
# p: the SUM inverter, the A.B stack and the feedback pfet, SUM-[XN]-VPWR-[A]-M-[B]-XN-[SUM]-VPWR;
#    the TG pfet A-[SUM]-COUT over the pull-down's gate column.
cell gatelabs__ha_1
template unithd
pins A:in B:in COUT:out SUM:out
strip n w=0.52 : VGND XN SUM A ~N B VGND . . . B A XN B A XN COUT SUM VGND
strip p w=0.64 : SUM XN VPWR A@0.64 ~M B@0.64 XN SUM@0.52 VPWR . . . . . . . A SUM COUT
