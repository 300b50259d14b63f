# fa16_1: hybrid full adder after the 16-transistor DCVSL-CPL-TG adder, in 15 devices.
# H = A xor B, HN = !H: the xnx8_1 module (pass nfets A/B and a pfet stack A.B make HN,
#   a feedback pfet gated by H restores HN's 1, an inverter drives H = !HN). A true DCVSL
#   pull-down for H would need !A and !B (two more inverters); the feedback does the
#   cross-coupled load's work.
# SUM = H xor CIN: a transmission gate (n HN, p H) passes CIN while H = 0; while H = 1
#   an inverter on CIN powered from H and HN drives !CIN (pfet from H, nfet from HN).
# COUT = A.HN + CIN.H: transmission gates pass CIN while H = 1 and A while H = 0.
# n (one run): the H inverter, then one pitch apart the pass pair B-[A]-HN-[B]-A, which
#   shares A with the carry TG nfet A-[HN]-COUT, the CIN carry TG nfet, the SUM TG nfet and
#   the SUM inverter nfet to HN.
# p: the H inverter, the feedback pfet, the stack HN-B-A-VPWR over the pass pair; the
#   carry TG pfets A-[H]-COUT-[HN]-CIN over the carry TG nfets' gates; beyond the n run
#   the SUM TG pfet CIN-[H]-SUM and the SUM inverter pfet SUM-[CIN]-H.
#   Every output is full swing.
cell gatelabs__fa16_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : H HN VGND . . . B A HN B A HN COUT H CIN HN SUM CIN HN
strip p w=0.64 : H HN VPWR H@0.42 HN B ~M A VPWR . . . A H COUT HN CIN . . . CIN H SUM CIN H
