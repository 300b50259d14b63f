# mux2i_1: Y = !(S ? A1 : A0). A transmission-gate 2:1 mux into node M, then an inverter.
# Left: the output inverter (gate M) and the S inverter (output SB) share VGND / VPWR.
# Right, after a diffusion break: the two TGs share M in the middle; the S gate column
# turns on the A1 nfet and the A0 pfet, the SB column the A0 nfet and the A1 pfet (so A0
# and A1 swap ends between the strips). Of the eight segment orders and orientations this
# is the one the maze router wires in 8 sites (n up to 0.60 um, p up to 0.64 um).
cell gatelabs__mux2i_1
template unithd
pins A0:in A1:in S:in Y:out
strip n w=0.60 : Y M VGND S SB . . . A1 S M SB A0
strip p w=0.64 : Y M VPWR S SB . . . A0 S M SB A1
