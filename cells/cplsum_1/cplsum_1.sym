# cplsum_1: CPL sum of the hybrid adder, S = H xor CIN from H, HN (= !H) and CIN.
# Complementary pass variables CIN and CINN (= !CIN, from an inverter) enter an nfet
# pass network selected by H and HN: PN = H ? CIN : CINN = !S, and an output inverter
# drives S = !PN. The pass nfets are nfet_01v8_lvt: an nfet passes a 1 only up to
# VDD - Vtn, and the low threshold keeps that level well above the output inverter's
# switching point. A level-restoring pfet gated by S pulls PN the rest of the way to
# VPWR once S has fallen (no wider than the pass nfets, which win when PN falls). The
# output inverter is skewed (n 0.65, p 0.50) so PN's reduced high level switches it
# early. 7 devices.
# n: the CIN inverter and the output inverter sharing VGND; one pitch apart, the lvt
#    pass pair CIN-[H]-PN-[HN]-CINN (lvtn keeps 0.76 um from the cell sides).
# p: the CIN inverter and the output inverter; the restorer PN-[S]-VPWR beyond the pass
#    pair's gates.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n w=0.52 : CINN CIN VGND PN@0.65 S
strip n.lvt w=0.50 : . . . . . . . . CIN H PN HN CINN
strip p w=0.64 : CINN CIN VPWR PN@0.50 S . . . . . . . PN S@0.64 VPWR
