# mux2i_1, a second placement: the two transmission gates on the left, the two inverters
# on the right, and each segment mirrored against the reference (cells/mux2i_1): the A0
# and A1 ends of the TG run swap sides, the SB column comes before the S column, and the
# inverters share VGND / VPWR with SB outermost and Y at the right edge. Widths as the
# reference's (n 0.60, p 0.64 um); 8 sites, as the reference.
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
strip n w=0.60 : A0 SB M S A1 . . . SB S VGND M Y
strip p w=0.64 : A1 SB M S A0 . . . SB S VPWR M Y
