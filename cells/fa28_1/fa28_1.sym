# fa28_1: 28-transistor complementary mirror full adder, x1 drive.
# CN = !COUT: pull-down A.B + CIN.(A+B), and the same network mirrored to VPWR.
# SN = !SUM: pull-down A.B.CIN + CN.(A+B+CIN), mirrored likewise. Inverters drive
# SUM = !SN and COUT = !CN. 14 nfets and 14 pfets as netlist devices.
# One diffusion run per strip: the networks' nodes of odd degree (VGND, the carry's
# (A+B) node C2, and the inverter outputs) allow one Euler path only if one of them is
# made even, so the COUT inverter is drawn as two fingers around a shared COUT contact
# (n 2 x 0.42, p 2 x 0.42; narrower n fingers extract as special_nfet_01v8 in Magic).
# Order: SUM inverter, COUT inverter (two fingers), sum stack A-B-CIN to SN, the CN
# device to S3, S3's parallel A, B, CIN to the rail, carry stack A-B to CN, the CIN
# device to C2, C2's parallel A and B to the rail. p mirrors n gate for gate.
cell gatelabs__fa28_1
template unithd
pins A:in B:in CIN:in COUT:out SUM:out
strip n w=0.52 : SUM SN VGND CN@0.42 COUT CN@0.42 VGND A ~S1 B ~S2 CIN SN CN S3 A VGND B S3 CIN VGND A ~C1 B CN CIN C2 A VGND B C2
strip p w=0.64 : SUM SN VPWR CN@0.42 COUT CN@0.42 VPWR A ~T1 B ~T2 CIN SN CN T3 A VPWR B T3 CIN VPWR A ~D1 B CN CIN D2 A VPWR B D2
