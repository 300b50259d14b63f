# isolo_1 lab skeleton: the reference's six devices placed, nothing wired (see the lab sheet).
# Keep the devices; write the wiring in isolo_1.route.
cell gatelabs__isolo_1
template double
pins A:in SLEEP:in X:out
strip n w=0.42 : AN A VGND AN X SLEEP VGND
strip p w=0.84 : AN A VPWR AN ~M SLEEP X
