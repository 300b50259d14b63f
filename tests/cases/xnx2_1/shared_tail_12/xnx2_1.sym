# xnx2_1 with shared tails: 12 devices in 12 sites (the reference has 14 in 14). It does not
# route (README.md); kept as a grader case that must fail the build.
# X = A xor B falls through B.A (tail P) or BN.AN (tail Q); XN through BN.A (P) or B.AN (Q):
#   tails  P (gate A) and Q (gate AN) to VGND,
#   tops   X-P (B), X-Q (BN), XN-P (BN), XN-Q (B),
#   input inverters A (AN) and B (BN), cross-coupled pfet loads on X and XN.
# The n graph has four odd nodes (AN, BN, P, Q): two runs and a three-column break, 21
# columns, the most a 12-site cell holds. The loads' gates (X, XN) have no nfet under them, so
# they sit over the break's two gate columns.
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.60 : AN A VGND AN Q BN X B P . . . Q B XN BN P A VGND B BN
strip p w=0.64 : VPWR A AN . . . . . XN X VPWR XN X . . . . . BN B VPWR
