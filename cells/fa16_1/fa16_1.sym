# fa16_1: hybrid full adder after the 16-transistor DCVSL-CPL-TG adder, in 18 devices.
# H = A xor B, HN = !H: the xnx8_1 module (pass nfets A/B and a pfet stack A.B make HN,
#   a feedback pfet gated by H restores HN's 1, an inverter drives H = !HN, and an nfet
#   stack A.B pulls H low at A = B = 1). A true DCVSL pull-down for H would need !A and
#   !B (two more inverters); the feedback does the cross-coupled load's work.
# Why 18, three more than first drawn: at A = B = 1 HN first rises only to VDD - Vtn
#   (about 0.78 V at ss -40 C 1.60 V), near the H inverter's switching point, so without
#   the stack H fell too slowly and COUT (TG pfet gated by H) and SUM missed the
#   characterizer's window at ss -40 C and ss 27 C (docs/m2_cells.md). And at
#   A = B = CIN = 0, A rising, SUM rises through the H inverter's pfet and the SUM
#   inverter's pfet in series: with one finger each it reached 80 % too late at ss -40 C
#   with 181 fF, so the H inverter's pfet has a second finger.
# The pfet stack is 0.68 um: at A = B = 0 HN rises through it, the adder bench's worst arc
#   (A->SUM 101->001). From 0.70 um the gate-contact row moves down from 1.36 um, and
#   0.72-0.80 um stacks did not route in 770 order/cost trials (docs/m2_cells.md).
# SUM = H xor CIN: a transmission gate (n HN, p H) passes CIN while H = 0; while H = 1
#   an inverter on CIN powered from H and HN drives !CIN (pfet from H, nfet from HN).
# COUT = A.HN + CIN.H: transmission gates pass CIN while H = 1 and A while H = 0.
# n: the H inverter and the A.B stack sharing H, VGND-[HN]-H-[A]-N-[B]-VGND; one pitch
#   apart the pass pair B-[A]-HN-[B]-A, which shares A with the carry TG nfet
#   A-[HN]-COUT, the CIN carry TG nfet, the SUM TG nfet and the SUM inverter nfet to HN.
# p: the H inverter, the stack VPWR-[A]-M-[B]-HN over the nfet stack, the feedback pfet
#   HN-[H]-VPWR and, sharing its VPWR, the H inverter's second finger VPWR-[HN]-H in
#   columns the n strip leaves free of gates; the carry TG pfets A-[H]-COUT-[HN]-CIN over the carry TG nfets' gates;
#   beyond the n run the SUM TG pfet CIN-[H]-SUM and the SUM inverter pfet SUM-[CIN]-H.
#   Every output is full swing.
cell gatelabs__fa16_1
template unithd
pins A:in B:in CIN:in COUT:out SUM:out
strip n w=0.52 : VGND HN H A ~N B VGND . . . B A HN B A HN COUT H CIN HN SUM CIN HN
strip p w=0.64 : H HN VPWR A@0.68 ~M B@0.68 HN H@0.42 VPWR HN H . . . . . A H COUT HN CIN . . . CIN H SUM CIN H
