# tg_1 with the pfet MP drawn 0.48 um wide (the reference's is 0.64 um): exactly the low end
# of its range 0.48..0.96 um (0.75 to 1.5 times the reference's). Graded as a source (the
# build checks the strips against the lab's device list) and as a GDS built from it (LVS
# judges the width).
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.42 : A EN Y
strip p w=0.48 : . .  Y EN_B A
