# cplsum_1: CPL sum of the hybrid adder, S = H xor CIN from H, HN (= !H) and CIN.
# Complementary pass variables CIN and CINN (= !CIN, from an inverter) enter an nfet
# pass network selected by H and HN: PN = H ? CIN : CINN = !S, and an output inverter
# drives S = !PN. The pass nfets are nfet_01v8_lvt: an nfet passes a 1 only up to
# VDD - Vtn, and the low threshold raises that level. A level-restoring pfet gated by S pulls PN the rest of the way to
# VPWR once S has fallen (no wider than the pass nfets, which win when PN falls). 7 devices.
# The output inverter's nfet is lvt too: at ss -40 C PN first rises only to about 0.8 V
# (VDD - Vtn with body effect, even through lvt pass nfets), where a standard nfet is
# barely on, and the restorer waits for S; with a standard nfet S missed the
# characterizer's window at 68 fF. The CIN inverter's nfet is lvt so that all nfets form
# one lvt strip (two n strips need three free columns between them).
# n (all lvt, w 0.50, 0.76 um from the sides for lvtn): the CIN inverter and the output
#    inverter sharing VGND; one pitch apart, the pass pair CIN-[H]-PN-[HN]-CINN.
# p: the CIN inverter and the output inverter; the restorer PN-[S]-VPWR beyond the pass
#    pair's gates.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n.lvt w=0.50 : . . . . CINN CIN VGND PN S . . . CIN H PN HN CINN
strip p w=0.64 : . . . . CINN CIN VPWR PN@0.50 S . . . . . . . PN S@0.64 VPWR
