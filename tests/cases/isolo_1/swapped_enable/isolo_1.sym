# The planted M3 fault: isolo_1 with data and isolation enable swapped. The inverter
# takes SLEEP and the NOR takes A: X = SLEEP & !A, a clean, well-wired cell that
# clamps on the wrong pin.
cell gatelabs__isolo_1
template double
pins A:in SLEEP:in X:out
strip n w=0.42 : AN SLEEP VGND AN X A VGND
strip p w=0.84 : AN SLEEP VPWR AN ~M A X
