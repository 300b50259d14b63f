# tg_1 with the nfet drawn 0.52 um wide instead of the reference 0.42 um: the same circuit
# with one width changed inside its range 0.36..0.63 um, which LVS accepts and names.
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.52 : A EN Y
strip p w=0.64 : . .  Y EN_B A
