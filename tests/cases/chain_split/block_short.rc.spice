* Two 2-bit chains side by side, a hand-written stand-in for a flat extraction (tests/integration/blocks_chains.rs)
.subckt ripple2_chains_flat fa_1_A0 fa_1_A1 fa_1_B0 fa_1_B1 fa_1_CIN fa_1_S0 fa_1_S1 fa_1_COUT fa28_1_A0
+ fa28_1_A1 fa28_1_B0 fa28_1_B1 fa28_1_CIN fa28_1_S0 fa28_1_S1 fa28_1_COUT VPWR VGND
X0 fa_1_S0 fa_1_A0 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
X1 fa_1_S0 fa_1_A0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1 w=0.42 l=0.15
R0 fa_1_S0 fa_1_S0.t1 12.5
X2 fa28_1_S0 fa28_1_A0 VGND.t3 VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
R1 VGND VGND.t3 0.5
X3 VGND VPWR VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15
C0 fa_1_S0.t1 fa28_1_S0 0.1f
C1 fa_1_A0 VGND 0.2f
R2 fa_1_COUT fa28_1_CIN 3.0
.ends
