# tests/cases/mux2i_1/worked/mux2i_1.sym: docs/labs_worked.md, mux2i_1 from its device list.
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
device MNS n g=S d=SB s=VGND w=0.45..0.90 l=0.15
device MPS p g=S d=SB s=VPWR w=0.48..0.96 l=0.15
device MN1 n g=S d=A1 s=M w=0.45..0.90 l=0.15
device MP1 p g=SB d=M s=A1 w=0.48..0.96 l=0.15
device MN0 n g=SB d=M s=A0 w=0.45..0.90 l=0.15
device MP0 p g=S d=A0 s=M w=0.48..0.96 l=0.15
device MNY n g=M d=VGND s=Y w=0.45..0.90 l=0.15
device MPY p g=M d=VPWR s=Y w=0.48..0.96 l=0.15
strip n w=0.60 : SB S VGND M Y . . . A1 S M SB A0
strip p w=0.64 : SB S VPWR M Y . . . A0 S M SB A1
