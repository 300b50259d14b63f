# xnx8_1: XOR-XNOR module, X = A xor B and XN = !(A xor B). An inverter makes AN = !A;
# each output is then a 2:1 selection of full-swing signals by pass devices, with an n and
# a p device driving it at every input state (no node waits at VDD - Vtn or |Vtp|):
#   X:  B = 1 passes AN (nfet gated B), B = 0 passes A (pfet gated B);
#       A = 0 passes B through the transmission gate (nfet gated AN, pfet gated A).
#   XN: B = 1 passes A (nfet gated B), B = 0 passes AN (pfet gated B);
#       A = 1 passes B through the transmission gate (nfet gated A, pfet gated AN).
# Ten devices. The earlier nine-device cell (pass nfets, pfet stack, feedback pfet,
# inverter, nfet stack) needed 9 sites: its n devices form two unconnected diffusion
# graphs (docs/m2_cells.md). Here both graphs are one path with the same gate order,
# B A AN B A, so each kind is one diffusion run of five gates. Every net but the rails
# joins n and p terminals, and no li1 crosses the row of gate contacts between them, so
# one empty gate column at the left (8 sites, not 7) gives the routing room to cross:
# n: A-[B]-XN-[A]-B-[AN]-X-[B]-AN-[A]-VGND
# p: A-[B]-X-[A]-B-[AN]-XN-[B]-AN-[A]-VPWR
cell gatelabs__xnx8_1
template unithd
pins A:in B:in X:out XN:out
strip n w=0.52 : . . A B XN A B AN X B AN A VGND
strip p w=0.64 : . . A B X A B AN XN B AN A VPWR
