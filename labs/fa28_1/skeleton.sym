# fa28_1 lab skeleton: the 28 transistors of the reference, placed, nothing wired.
# n: the SUM inverter, the COUT inverter in two fingers around COUT, the sum stack
#    A-B-CIN to SN, the CN device SN-S3, S3's parallel A, B, CIN to VGND, the carry stack
#    A-B to CN, the CIN device CN-C2, C2's parallel A and B to VGND.
# p: the same networks mirrored to VPWR, gate for gate (nodes T1 T2 T3, D1 D2).
# Keep the devices; write the wiring in fa28_1.route.
cell gatelabs__fa28_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : SUM SN VGND CN@0.42 COUT CN@0.42 VGND A ~S1 B ~S2 CIN SN CN S3 A VGND B S3 CIN VGND A ~C1 B CN CIN C2 A VGND B C2
strip p w=0.64 : SUM SN VPWR CN@0.42 COUT CN@0.42 VPWR A ~T1 B ~T2 CIN SN CN T3 A VPWR B T3 CIN VPWR A ~D1 B CN CIN D2 A VPWR B D2
