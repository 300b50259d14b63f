# xnx2_1: DCVSL XOR-XNOR pair, X = A xor B, XN = !(A xor B), input inverters AN, BN inside.
# Pull-down networks of two-nfet stacks, one stack per minterm (the stack middles are
# uncontacted): X falls when A=B (stacks A.B and AN.BN), XN when A!=B (A.BN and AN.B).
# n (one run, AN to BN, VGND shared three times): inverter A, stacks AN.BN and B.A on X,
#    stacks A.BN and B.AN on XN, inverter B.
# p: the input-inverter pfets over the B / A gate pair of the run; the cross-coupled
#    loads (X gated by XN, XN gated by X) beyond the right end of the n run.
# A version with shared tails (6 pull-down nfets, 12 sites) did not route with the maze
# router, nor with the negotiated one (64 and 400 rounds, met1 0/1, via 300, bend 0, both
# orientations of the second run and of the loads), e.g. tails P (B) and Q (BN):
#   n: AN A VGND B P A X AN Q BN VGND B BN . . . P AN XN A Q
#   p: AN A VPWR B BN . . . . . . . XN X VPWR XN X
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.60 : AN A VGND AN ~M2 BN X B ~M1 A VGND A ~M3 BN XN B ~M4 AN VGND B BN . . . .
strip p w=0.64 : . . . . . . BN B VPWR A AN . . . . . . . . . XN X VPWR XN X
