# fa28_1, a second placement: another Euler path of the reference's run (cells/fa28_1),
# drawn from the other end. The parallel devices of S3 and of C2 are visited in another
# order (S3: CIN, B, A from the reference's A, B, CIN; C2: B, A), then the whole run is
# mirrored: C2's parallels at the left edge, the SUM inverter at the right. p mirrors n
# gate for gate. Widths as the reference's (n 0.52, p 0.64 um, COUT inverter fingers
# 2 x 0.42 um); 17 sites, as the reference.
cell gatelabs__fa28_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out
strip n w=0.52 : C2 A VGND B C2 CIN CN B ~C1 A VGND A S3 B VGND CIN S3 CN SN CIN ~S2 B ~S1 A VGND CN@0.42 COUT CN@0.42 VGND SN SUM
strip p w=0.64 : D2 A VPWR B D2 CIN CN B ~D1 A VPWR A T3 B VPWR CIN T3 CN SN CIN ~T2 B ~T1 A VPWR CN@0.42 COUT CN@0.42 VPWR SN SUM
