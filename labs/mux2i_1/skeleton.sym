# mux2i_1 lab skeleton: the eight devices of the reference, placed, nothing wired.
# Left: the output inverter (nfet/pfet gated by M) and the S inverter (gated by S, output
# SB) share VGND / VPWR. Right, after a diffusion break: the two transmission gates share
# M in the middle; the S gate column turns on the A1 nfet and the A0 pfet, the SB column
# the A0 nfet and the A1 pfet. Keep the devices; write the wiring in mux2i_1.route.
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
strip n w=0.60 : Y M VGND S SB . . . A1 S M SB A0
strip p w=0.64 : Y M VPWR S SB . . . A0 S M SB A1
