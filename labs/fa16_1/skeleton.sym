# Lab fa16_1 skeleton, written by `gatelabs skeleton --lab fa16_1` from lab.toml and
# fa16_1.cdl. Copy it to fa16_1.sym (and skeleton.route to fa16_1.route) and work there.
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
cell gatelabs__fa16_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out

# The lab's devices, as LVS sees fa16_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNA n g=A d=HN s=B w=0.39..0.78 l=0.15
device MNB n g=B d=HN s=A w=0.39..0.78 l=0.15
device MPB p g=B d=HN s=M w=0.51..1.02 l=0.15
device MPA p g=A d=M s=VPWR w=0.51..1.02 l=0.15
device MPF p g=H d=HN s=VPWR w=0.36..0.63 l=0.15
device MNH n g=HN d=H s=VGND w=0.39..0.78 l=0.15
device MPH1 p g=HN d=H s=VPWR w=0.96..1.92 l=0.15
device MNSA n g=A d=H s=N w=0.39..0.78 l=0.15
device MNSB n g=B d=N s=VGND w=0.39..0.78 l=0.15
device MNS n g=HN d=CIN s=SUM w=0.39..0.78 l=0.15
device MPS p g=H d=CIN s=SUM w=0.48..0.96 l=0.15
device MNI n g=CIN d=SUM s=HN w=0.39..0.78 l=0.15
device MPI p g=CIN d=SUM s=H w=0.48..0.96 l=0.15
device MNC n g=H d=COUT s=CIN w=0.39..0.78 l=0.15
device MPC p g=HN d=COUT s=CIN w=0.48..0.96 l=0.15
device MNA2 n g=HN d=COUT s=A w=0.39..0.78 l=0.15
device MPA2 p g=H d=COUT s=A w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n :
strip p :
