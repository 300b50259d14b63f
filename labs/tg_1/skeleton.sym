# tg_1 lab skeleton: both devices are placed on their gate columns, nothing is wired.
# To do: replace the placeholder diffusion nets n1, n2 (nfet) and p1, p2 (pfet) with
# the signal nets so the two devices form a transmission gate between A and Y, add
# A:in and Y:out to the pins line, and save the result as tg_1.sym with your
# tg_1.route beside it.
cell gatelabs__tg_1
template unithd
pins EN:in EN_B:in
strip n w=0.42 : n1 EN n2
strip p w=0.64 : . .  p1 EN_B p2
