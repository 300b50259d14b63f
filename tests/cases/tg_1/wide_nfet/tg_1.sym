# tg_1 with the nfet drawn 0.52 um wide instead of the reference 0.42 um: the same circuit
# with one property changed; LVS must name the device, the property and both values.
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.52 : A EN Y
strip p w=0.64 : . .  Y EN_B A
