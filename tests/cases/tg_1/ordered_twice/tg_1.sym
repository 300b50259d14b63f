# tg_1: transmission gate between A and Y, on when EN=1 (EN_B=0).
# The nfet and the pfet sit on their own gate columns so each gate has its own poly.
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.42 : A EN Y
strip p w=0.64 : . .  Y EN_B A
