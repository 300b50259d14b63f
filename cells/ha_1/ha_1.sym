# ha_1: half adder, SUM = A xor B, COUT = A.B, from a ten-device XOR-XNOR module plus
# three devices. The module (not xnx8_1's): an inverter makes AN = !A; SUM and XN are
# each a pass-device selection of the full-swing signals A, AN and B, with an n and a
# p device driving them at every input state (no node waits at VDD - Vtn, which at
# ss -40 C had SUM, and COUT behind it, miss the characterizer's window in the earlier
# cell):
#   SUM: B = 1 passes AN, B = 0 passes A; A = 0 passes B (transmission gate AN / A).
#   XN:  B = 1 passes A, B = 0 passes AN; A = 1 passes B (transmission gate A / AN).
# COUT = XN ? A : 0: a transmission gate (nfet XN, pfet SUM) passes A while A = B, an
# nfet gated by SUM pulls COUT low while A != B. Thirteen devices.
# n: one cycle VGND-[SUM]-COUT-[XN]-A-[B]-XN-[A]-B-[AN]-SUM-[B]-AN-[A]-VGND (seven gates).
# p: the module's path A-[B]-SUM-[A]-B-[AN]-XN-[B]-AN-[A]-VPWR under the same five
#    gates; the TG pfet COUT-[SUM]-A has a SUM gate where the n row has XN, so it gets
#    its own run at the left, a diffusion break (two gate pitches) from the module.
#    Eight gate columns, 10 sites (docs/m2_cells.md: why not fewer).
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : . . VGND SUM COUT XN A B XN A B AN SUM B AN A VGND
strip p w=0.64 : COUT SUM A . . . A B SUM A B AN XN B AN A VPWR
