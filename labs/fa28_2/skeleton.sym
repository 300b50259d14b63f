# fa28_2 lab skeleton: the devices of the reference (fa28_1's networks, both output
# inverters in two fingers), placed, nothing wired. n: the SUM inverter's fingers around
# SUM, the COUT inverter's fingers around COUT, then fa28_1's sum and carry networks;
# p mirrors n gate for gate. Keep the devices; write the wiring in fa28_2.route.
cell gatelabs__fa28_2
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : VGND SN SUM SN VGND CN COUT CN VGND A ~S1 B ~S2 CIN SN CN S3 A VGND B S3 CIN VGND A ~C1 B CN CIN C2 A VGND B C2
strip p w=0.64 : VPWR SN SUM SN VPWR CN COUT CN VPWR A ~T1 B ~T2 CIN SN CN T3 A VPWR B T3 CIN VPWR A ~D1 B CN CIN D2 A VPWR B D2
