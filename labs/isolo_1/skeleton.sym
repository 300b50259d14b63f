# Lab isolo_1 skeleton, written by `gatelabs skeleton --lab isolo_1` from lab.toml and
# isolo_1.cdl. Copy it to isolo_1.sym (and skeleton.route to isolo_1.route) and work there.
#
# You decide the layout (the lab sheet README.md, docs/labs.md and docs/format.md):
# - which devices share diffusion: devices of one kind with a net in common can sit side
#   by side in one strip, that net one contact between their gates; a strip that visits
#   each device once (an Euler path) needs no break;
# - the order of the columns, and where a strip breaks (`. . .`);
# - an n and a p device gated by one net share one poly line when they sit in one column;
# - the widths: a strip's w= and a device's own width (net@<um>), the total over a
#   device's fingers within the range its `device` line gives, in as many fingers as you
#   like.
# Every device below must sit in the strips with its gate and its two nets (either way
# round); the build names each device missing, extra or out of its range.
cell gatelabs__isolo_1
template double
pins A:in SLEEP:in X:out

# The lab's devices, as LVS sees isolo_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNI n g=A d=AN s=VGND w=0.36..0.63 l=0.15
device MPI p g=A d=AN s=VPWR w=0.63..1.26 l=0.15
device MN1 n g=AN d=X s=VGND w=0.36..0.63 l=0.15
device MN2 n g=SLEEP d=X s=VGND w=0.36..0.63 l=0.15
device MP1 p g=AN d=M s=VPWR w=0.63..1.26 l=0.15
device MP2 p g=SLEEP d=X s=M w=0.63..1.26 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n row=0 :
strip p row=0 :
strip n row=1 :
strip p row=1 :
