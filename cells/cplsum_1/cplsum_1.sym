# cplsum_1: CPL sum, S = H xor CIN from H, HN (= !H) and CIN.
# Pass nfets gated by H / HN select CIN / CINN onto PN = !(H xor CIN); the output inverter
# restores the swing (S = !PN) and a pfet keeper gated by S pulls PN to the rail after an
# nfet has passed a weak one. CINN comes from the CIN inverter inside the cell.
# n (one run): the two pass nfets, the CIN inverter, the output inverter.
# p: the keeper at the left end (beside the pass nfets, which have no pfets), then the CIN
#    inverter and output inverter pfets over their gates.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n w=0.52 : . . CIN H PN HN CINN CIN VGND PN S
strip p w=0.55 : PN S VPWR . . . CINN CIN VPWR PN S
