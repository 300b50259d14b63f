# Lab xnx2_1 skeleton, written by `gatelabs skeleton --lab xnx2_1` from lab.toml and
# xnx2_1.cdl. Copy it to xnx2_1.sym (and skeleton.route to xnx2_1.route) and work there.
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
cell gatelabs__xnx2_1
template unithd
pins A:in B:in X:out XN:out

# The lab's devices, as LVS sees xnx2_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNIA n g=A d=AN s=VGND w=0.45..0.90 l=0.15
device MPIA p g=A d=AN s=VPWR w=0.48..0.96 l=0.15
device MNIB n g=B d=BN s=VGND w=0.45..0.90 l=0.15
device MPIB p g=B d=BN s=VPWR w=0.48..0.96 l=0.15
device MNX1 n g=B d=X s=M1 w=0.45..0.90 l=0.15
device MNX2 n g=A d=M1 s=VGND w=0.45..0.90 l=0.15
device MNX3 n g=BN d=X s=M2 w=0.45..0.90 l=0.15
device MNX4 n g=AN d=M2 s=VGND w=0.45..0.90 l=0.15
device MNXN1 n g=BN d=XN s=M3 w=0.45..0.90 l=0.15
device MNXN2 n g=A d=M3 s=VGND w=0.45..0.90 l=0.15
device MNXN3 n g=B d=XN s=M4 w=0.45..0.90 l=0.15
device MNXN4 n g=AN d=M4 s=VGND w=0.45..0.90 l=0.15
device MPX p g=XN d=X s=VPWR w=0.48..0.96 l=0.15
device MPXN p g=X d=XN s=VPWR w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n :
strip p :
