# tg_1 with a typo: the pfet strip names its device kind `pmos` (line 6).
cell gatelabs__tg_1
template unithd
pins A:in Y:out EN:in EN_B:in
strip n w=0.42 : A EN Y
strip pmos w=0.64 : . .  Y EN_B A
