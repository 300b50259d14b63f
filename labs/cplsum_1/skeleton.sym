# cplsum_1 lab skeleton: the seven devices of the reference, placed, nothing wired.
# n (all nfet_01v8_lvt, strip n.lvt): the CIN inverter (CINN, CIN, VGND) and the output
#    inverter (VGND, PN, S); one pitch apart, the pass pair CIN-[H]-PN-[HN]-CINN.
# p: the two inverters' pfets; the restorer PN-[S]-VPWR (w 0.64) beyond the pass pair.
# Keep the devices; write the wiring in cplsum_1.route.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n.lvt w=0.50 : . . . . CINN CIN VGND PN S . . . CIN H PN HN CINN
strip p w=0.64 : . . . . CINN CIN VPWR PN@0.50 S . . . . . . . PN S@0.64 VPWR
