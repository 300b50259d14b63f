# Lab tg_1 skeleton, written by `gatelabs skeleton --lab tg_1` from lab.toml and
# tg_1.cdl. Copy it to tg_1.sym (and skeleton.route to tg_1.route) and work there.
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
cell gatelabs__tg_1
template unithd
pins A:in EN:in EN_B:in Y:out

# The lab's devices, as LVS sees tg_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MN n g=EN d=A s=Y w=0.36..0.63 l=0.15
device MP p g=EN_B d=Y s=A w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n :
strip p :
