# lsdn_1 lab skeleton: the reference's four devices placed, nothing wired (see the lab sheet).
# Keep the devices; write the wiring in lsdn_1.route.
cell gatelabs__lsdn_1
template double
pins A:in X:out
strip n w=0.42 : . . . . . . . . . . . . AN A VGND AN X
strip p w=1.00 : . . . . . . . . . . . . AN A VDDL AN X
