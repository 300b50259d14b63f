# cplsum_1 lab skeleton: the eight devices of the reference, placed, nothing wired.
# n: output inverter (S, PN, VGND), the stack VGND-HN-~XN-CIN-PN (clocked inverter), the
#    TG nfet PN-H-CIN.
# p: the TG pfet CIN-HN-PN, the stack PN-CIN-~XP-H-VPWR (clocked inverter), output
#    inverter (VPWR, PN, S). The stack middles ~XN, ~XP are uncontacted.
# The HN / CIN / H gate columns are shared by n and p; the output inverter's PN gate is
# drawn twice (column 1 on n, column 9 on p).
# Keep the devices; write the wiring in cplsum_1.route.
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out
strip n w=0.60 : S PN VGND HN ~XN CIN PN H CIN . .
strip p w=0.64 : . . CIN HN PN CIN ~XP H VPWR PN S
