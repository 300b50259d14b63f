# fa16_1 lab skeleton: the 15 devices of the reference, placed, nothing wired.
# n: the H inverter, then one pitch apart the pass pair B-[A]-HN-[B]-A, which shares A
#    with the carry TG nfet A-[HN]-COUT, the CIN carry TG nfet COUT-[H]-CIN, the SUM TG
#    nfet CIN-[HN]-SUM and the CIN inverter's nfet SUM-[CIN]-HN.
# p: the H inverter, the feedback pfet (gate H), the stack HN-B-A-VPWR over the pass
#    pair; the carry TG pfets A-[H]-COUT-[HN]-CIN; beyond the n run the SUM TG pfet
#    CIN-[H]-SUM and the CIN inverter's pfet SUM-[CIN]-H.
# Keep the devices; write the wiring in fa16_1.route.
cell gatelabs__fa16_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : H HN VGND . . . B A HN B A HN COUT H CIN HN SUM CIN HN
strip p w=0.64 : H HN VPWR H@0.42 HN B ~M A VPWR . . . A H COUT HN CIN . . . CIN H SUM CIN H
