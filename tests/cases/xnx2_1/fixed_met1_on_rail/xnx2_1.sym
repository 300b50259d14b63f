# xnx2_1: DCVSL XOR-XNOR pair, X = A xor B, XN = !(A xor B), input inverters AN, BN inside.
# Pull-down networks of two-nfet stacks, one stack per minterm (the stack middles are
# uncontacted): X falls when A=B (stacks A.B and AN.BN), XN when A!=B (A.BN and AN.B).
# n (one run, AN to BN, VGND shared three times): inverter A, stacks AN.BN and B.A on X,
#    stacks A.BN and B.AN on XN, inverter B.
# p: the input-inverter pfets over the B / A gate pair of the run; the cross-coupled
#    loads (X gated by XN, XN gated by X) beyond the right end of the n run.
# A version with shared tails (6 pull-down nfets, 12 sites) does not route: no placement
# routes with the maze or the negotiated router, and an exact model of the routing grid
# finds no wiring for the closest ones (tests/cases/xnx2_1/shared_tail_12/README.md).
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.60 : AN A VGND AN ~M2 BN X B ~M1 A VGND A ~M3 BN XN B ~M4 AN VGND B BN . . . .
strip p w=0.64 : . . . . . . BN B VPWR A AN . . . . . . . . . XN X VPWR XN X
