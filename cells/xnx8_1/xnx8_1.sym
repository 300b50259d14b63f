# xnx8_1: XOR-XNOR module, X = A xor B and XN = !(A xor B) from A and B alone (no input
# inverters). XN: two pass nfets (B passes A, A passes B) drive its 0s; a pfet stack A.B
# drives its 1 when A = B = 0; when A = B = 1 the pass nfets only lift XN to VDD - Vtn, so
# a feedback pfet gated by X finishes the 1. X = !XN comes from an inverter, so both
# outputs swing rail to rail. Seven devices: the module's classic eight (pass pfets plus
# an nfet stack for X) leaves X at |Vtp| when A = B = 0; the inverter replaces those four.
# n: the X inverter, then (one pitch apart) the pass pair A-[B]-XN-[A]-B.
# p: the X inverter, the feedback pfet (no wider than the pass nfets, which win while XN falls),
#    and the A.B stack, which shares the B and A gate columns of the pass pair.
# The X inverter is skewed (n 0.65, p 0.50) so XN's reduced high level (VDD - Vtn
# before the feedback pfet, w 0.52, finishes it) switches it early.
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : X XN@0.65 VGND . . . A B XN A B
strip p w=0.64 : X XN@0.50 VPWR X@0.52 XN A@0.75 ~M B@0.75 VPWR . .
