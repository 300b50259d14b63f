# tg_1 declaring a pin Z that no strip uses: the build error must cite the pins line.
cell gatelabs__tg_1
template unithd

pins A:in Y:out EN:in EN_B:in Z:out
strip n w=0.42 : A EN Y
strip p w=0.64 : . .  Y EN_B A
