# isohi_1 lab skeleton: the reference's six devices placed, nothing wired (see the lab sheet).
# Keep the devices; write the wiring in isohi_1.route.
cell gatelabs__isohi_1
template double
pins A:in SLEEP:in X:out
strip n w=0.42 : VGND SLEEP XN A VGND XN X
strip p w=0.84 : XN SLEEP ~M A VPWR XN X
