# tg_1 with EN and EN_B swapped on the gates: the nfet is gated by EN_B and the pfet by EN,
# so the gate never conducts while enabled (EN=1, EN_B=0). Each enabled vector then only
# sees the charge left on Y's load: the simulation must show Y is not driven.
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.42 : A EN_B Y
strip p w=0.64 : . .  Y EN A
