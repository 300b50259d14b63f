# fa28_2: the 28-transistor complementary mirror full adder of fa28_1 at x2 output drive.
# The networks are fa28_1's, device for device; both output inverters are drawn as two
# fingers sharing their output contact, each finger as wide as fa28_1's SUM inverter
# (n 0.52, p 0.64), so each output sees twice the x1 drive. Two fingers on both
# inverters keep one diffusion run per strip (the odd-degree nodes pair up; see fa28_1).
cell gatelabs__fa28_2
template unithd
pins A:in B:in CIN:in COUT:out SUM:out
strip n w=0.52 : VGND SN SUM SN VGND CN COUT CN VGND A ~S1 B ~S2 CIN SN CN S3 A VGND B S3 CIN VGND A ~C1 B CN CIN C2 A VGND B C2
strip p w=0.64 : VPWR SN SUM SN VPWR CN COUT CN VPWR A ~T1 B ~T2 CIN SN CN T3 A VPWR B T3 CIN VPWR A ~D1 B CN CIN D2 A VPWR B D2
