# cplsum_1 lab skeleton: the seven devices of the reference, placed, nothing wired.
# n: the CIN inverter (CINN, CIN, VGND) and the output inverter (VGND, PN, S); one pitch
#    apart, the lvt pass pair CIN-[H]-PN-[HN]-CINN (strip n.lvt).
# p: the two inverters' pfets; the restorer PN-[S]-VPWR (w 0.64) beyond the pass pair.
# Keep the devices; write the wiring in cplsum_1.route.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n w=0.52 : CINN CIN VGND PN@0.65 S
strip n.lvt w=0.50 : . . . . . . . . CIN H PN HN CINN
strip p w=0.64 : CINN CIN VPWR PN@0.50 S . . . . . . . PN S@0.64 VPWR
