# tests/cases/tg_1/worked_split/tg_1.sym: docs/labs_worked.md, tg_1 in one split column.
cell gatelabs__tg_1
template unithd
pins A:in EN:in EN_B:in Y:out
device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
device MP p g=EN_B d=Y s=A w=0.48..0.96 l=0.15
strip n w=0.42 : A /EN Y
strip p w=0.62 : A /EN_B Y
