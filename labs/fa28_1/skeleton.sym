# Lab fa28_1 skeleton, written by `gatelabs skeleton --lab fa28_1` from lab.toml and
# fa28_1.cdl. Copy it to fa28_1.sym (and skeleton.route to fa28_1.route) and work there.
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
cell gatelabs__fa28_1
template unithd
pins A:in B:in CIN:in SUM:out COUT:out

# The lab's devices, as LVS sees fa28_1.cdl (parallel fingers merged):
# device <name> <kind> g=<gate> d=<net> s=<net> w=<min>..<max> l=<um>
device MNS n g=SN d=SUM s=VGND w=0.39..0.78 l=0.15
device MPS p g=SN d=SUM s=VPWR w=0.48..0.96 l=0.15
device MNC1 n g=CN d=COUT s=VGND w=0.63..1.26 l=0.15
device MPC1 p g=CN d=COUT s=VPWR w=0.63..1.26 l=0.15
device MN1 n g=A d=S1 s=VGND w=0.39..0.78 l=0.15
device MN2 n g=B d=S2 s=S1 w=0.39..0.78 l=0.15
device MN3 n g=CIN d=SN s=S2 w=0.39..0.78 l=0.15
device MN4 n g=CN d=SN s=S3 w=0.39..0.78 l=0.15
device MN5 n g=A d=S3 s=VGND w=0.39..0.78 l=0.15
device MN6 n g=B d=S3 s=VGND w=0.39..0.78 l=0.15
device MN7 n g=CIN d=S3 s=VGND w=0.39..0.78 l=0.15
device MN8 n g=A d=C1 s=VGND w=0.39..0.78 l=0.15
device MN9 n g=B d=CN s=C1 w=0.39..0.78 l=0.15
device MN10 n g=CIN d=CN s=C2 w=0.39..0.78 l=0.15
device MN11 n g=A d=C2 s=VGND w=0.39..0.78 l=0.15
device MN12 n g=B d=C2 s=VGND w=0.39..0.78 l=0.15
device MP1 p g=A d=T1 s=VPWR w=0.48..0.96 l=0.15
device MP2 p g=B d=T2 s=T1 w=0.48..0.96 l=0.15
device MP3 p g=CIN d=SN s=T2 w=0.48..0.96 l=0.15
device MP4 p g=CN d=SN s=T3 w=0.48..0.96 l=0.15
device MP5 p g=A d=T3 s=VPWR w=0.48..0.96 l=0.15
device MP6 p g=B d=T3 s=VPWR w=0.48..0.96 l=0.15
device MP7 p g=CIN d=T3 s=VPWR w=0.48..0.96 l=0.15
device MP8 p g=A d=D1 s=VPWR w=0.48..0.96 l=0.15
device MP9 p g=B d=CN s=D1 w=0.48..0.96 l=0.15
device MP10 p g=CIN d=CN s=D2 w=0.48..0.96 l=0.15
device MP11 p g=A d=D2 s=VPWR w=0.48..0.96 l=0.15
device MP12 p g=B d=D2 s=VPWR w=0.48..0.96 l=0.15

# Your strips: write each one's tokens after its `:` with its w= before it
# (`strip n w=<um> : <tokens>`); add strips where you need them, leave unused ones empty.
strip n :
strip p :
