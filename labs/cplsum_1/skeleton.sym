# Lab cplsum_1 skeleton, written by `gatelabs skeleton --lab cplsum_1` from lab.toml and
# cplsum_1.cdl. Copy it to cplsum_1.sym (and skeleton.route to cplsum_1.route) and work there.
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
cell gatelabs__cplsum_1
template unithd
pins H:in HN:in CIN:in S:out

# The lab's devices, as LVS sees cplsum_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNI n.lvt g=CIN d=CINN s=VGND w=0.42..0.75 l=0.15
device MPI p g=CIN d=CINN s=VPWR w=0.48..0.96 l=0.15
device MNH n.lvt g=H d=PN s=CIN w=0.42..0.75 l=0.15
device MNL n.lvt g=HN d=PN s=CINN w=0.42..0.75 l=0.15
device MNS n.lvt g=PN d=S s=VGND w=0.42..0.75 l=0.15
device MPS p g=PN d=S s=VPWR w=0.375..0.75 l=0.15
device MPR p g=S d=PN s=VPWR w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip p :
strip n.lvt :
