# cplsum_1: CPL-style sum of the hybrid adder, S = H xor CIN from H, HN (= !H) and CIN.
# The pass network selects by H / HN as in the paper's CPL sum: PN = H ? CIN : !CIN, and an
# output inverter drives S = !PN. Both branches must deliver a full-swing high to PN:
#   - H=1: a transmission gate (n gated by H, p gated by HN) passes CIN;
#   - H=0: a clocked inverter (n stack CIN.HN to VGND, p stack CIN.H to VPWR) drives !CIN,
#     which replaces the CIN inverter + HN pass nfet of the first version and needs no CINN.
# The earlier nfet-only pass network left PN at VDD - Vtn(body), about 0.80 V at ss 1.6 V
# -40 C, barely over the output inverter's threshold: S took ~3 ns to fall (no keeper or
# output-inverter sizing fixed that; see docs/m1.md). 8 devices, no keeper.
# n: output inverter (S, PN, VGND), the stack VGND-HN-~XN-CIN-PN, the TG nfet PN-H-CIN.
# p: the TG pfet CIN-HN-PN, the stack PN-CIN-~XP-H-VPWR, output inverter (VPWR, PN, S).
# The n and p orders of the HN / CIN / H gates match, so the gate columns are shared; the
# PN gate of the output inverter is drawn twice (column 1 on n, column 9 on p).
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n w=0.60 : S PN VGND HN ~XN CIN PN H CIN . .
strip p w=0.64 : . . CIN HN PN CIN ~XP H VPWR PN S
