# ha_1 lab skeleton: the thirteen devices of the reference, placed, nothing wired.
# n: VGND-[SUM]-COUT-[XN]-A-[B]-XN-[A]-B-[AN]-SUM-[B]-AN-[A]-VGND;
# p: the TG pfet COUT-[SUM]-A at the left, then A-[B]-SUM-[A]-B-[AN]-XN-[B]-AN-[A]-VPWR.
# Keep the devices; write the wiring in ha_1.route.
cell gatelabs__ha_1
template unithd
pins A:in B:in SUM:out COUT:out
strip n w=0.52 : . . VGND SUM COUT XN A B XN A B AN SUM B AN A VGND
strip p w=0.64 : COUT SUM A . . . A B SUM A B AN XN B AN A VPWR
