# mux2i_1 with its data inputs swapped: the devices and wiring of the reference, but the
# A0 and A1 nets exchanged (the TG passing while S=1 now takes A0), so Y = !(S ? A0 : A1).
# The circuit is the reference's with two pins renamed: LVS pin matching and the
# simulation must catch it.
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
strip n w=0.60 : Y M VGND S SB . . . A0 S M SB A1
strip p w=0.64 : Y M VPWR S SB . . . A1 S M SB A0
