# xnx8_1: XOR-XNOR module, X = A xor B and XN = !(A xor B) from A and B alone (no input
# inverters). XN: two pass nfets (B passes A, A passes B) drive its 0s; a pfet stack A.B
# drives its 1 when A = B = 0; when A = B = 1 the pass nfets only lift XN to VDD - Vtn
# (about 0.78 V at ss -40 C 1.60 V), so a feedback pfet gated by X finishes the 1.
# X = !XN comes from an inverter, and an nfet stack A.B pulls X low directly when
# A = B = 1: without it X fell only as fast as an inverter whose input sits at VDD - Vtn,
# near its switching point, and the feedback pfet waited on X, so at ss -40 C X missed
# the characterizer's window from 9.5 fF on. Nine devices; both outputs swing rail to rail.
# n: the X inverter and the A.B stack sharing X, VGND-[XN]-X-[A]-N-[B]-VGND; one pitch
#    apart the pass pair A-[B]-XN-[A]-B.
# p: the X inverter and the A.B stack sharing VPWR, X-[XN]-VPWR-[A]-M-[B]-XN, and the
#    feedback pfet XN-[X]-VPWR (no wider than the pass nfets, which win while XN falls).
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : VGND XN@0.65 X A ~N B VGND . . . A B XN A B
strip p w=0.64 : X XN@0.50 VPWR A@0.75 ~M B@0.75 XN X@0.52 VPWR
