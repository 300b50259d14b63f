# Lab tgmaj_1 skeleton, written by `gatelabs skeleton --lab tgmaj_1` from lab.toml and
# tgmaj_1.cdl. Copy it to tgmaj_1.sym (and skeleton.route to tgmaj_1.route) and work there.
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
cell gatelabs__tgmaj_1
template unithd
pins A:in CIN:in H:in HN:in COUT:out

# The lab's devices, as LVS sees tgmaj_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNA n g=HN d=A s=COUT w=0.39..0.78 l=0.15
device MPA p g=H d=COUT s=A w=0.48..0.96 l=0.15
device MNC n g=H d=COUT s=CIN w=0.39..0.78 l=0.15
device MPC p g=HN d=CIN s=COUT w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n :
strip p :
