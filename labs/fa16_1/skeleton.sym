# fa16_1 lab skeleton: the 18 devices of the reference, placed, nothing wired.
# n: the H inverter and the A.B stack pulling H low, VGND-[HN]-H-[A]-N-[B]-VGND; then one
#    pitch apart the pass pair B-[A]-HN-[B]-A, which shares A with the carry TG nfet
#    A-[HN]-COUT, the CIN carry TG nfet COUT-[H]-CIN, the SUM TG nfet CIN-[HN]-SUM and the
#    CIN inverter's nfet SUM-[CIN]-HN.
# p: the H inverter, the stack VPWR-A-B-HN (middle uncontacted) over the nfet stack, the
#    feedback pfet HN-[H]-VPWR and the H inverter's second pfet finger VPWR-[HN]-H; the carry TG pfets A-[H]-COUT-[HN]-CIN; beyond the n run
#    the SUM TG pfet CIN-[H]-SUM and the CIN inverter's pfet SUM-[CIN]-H.
# Keep the devices; write the wiring in fa16_1.route.
cell gatelabs__fa16_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : VGND HN H A ~N B VGND . . . B A HN B A HN COUT H CIN HN SUM CIN HN
strip p w=0.64 : H HN VPWR A@0.68 ~M B@0.68 HN H@0.42 VPWR HN H . . . . . A H COUT HN CIN . . . CIN H SUM CIN H
