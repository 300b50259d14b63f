# Lab xnx8_1: an XOR-XNOR module from A and B alone

Draw `gatelabs__xnx8_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    X  = A xor B
    XN = !(A xor B)

## The circuit

Nine devices and no input inverters. XN's 0s come from two pass nfets (the one gated by B
passes A, the one gated by A passes B), its 1 when A = B = 0 from a pfet stack A.B. When
A = B = 1 the pass nfets only lift XN to VDD - Vtn; an inverter drives X = !XN, an nfet
stack A.B pulls X low at once (XN at VDD - Vtn sits near the inverter's switching point,
which at ss -40 C made X far too slow), and a feedback pfet gated by X pulls XN the rest of
the way up. The classic eight-transistor module (pass pfets and an nfet stack for X)
leaves X near |Vtp| when A = B = 0. Both outputs reach full swing (the reference reaches
the rails at both corners).

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, B | input |
| X, XN | output |

## What you decide

`skeleton.sym` lists the nine devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- The n graph has two components: the pass pair on A, B and XN, and the X inverter's nfet
  with the stack on X, N and VGND. In the second, every node has an even degree, so its
  path may start at any of its nodes.
- The p graph is connected with two odd nodes.
- The feedback pfet's gate, X, gates no nfet: its column has no n partner. Its gate must
  reach X, not XN; left floating it still passes DRC but fails LVS.
- XN falls through a pass nfet against the feedback pfet, which stays on until X has
  risen: keep the feedback pfet weaker than the pass nfets.

## Checks particular to this lab

`sim` checks both outputs on all four input vectors; `contention` has nothing to check and
passes.

## Grading

    gatelabs build my_xnx8_1/
    gatelabs grade --lab xnx8_1 my_xnx8_1/             # a folder with xnx8_1.sym + xnx8_1.route
    gatelabs grade --lab xnx8_1 gatelabs__xnx8_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab xnx8_1 my_xnx8_1/ --json      # machine-readable
    gatelabs grade --lab xnx8_1 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/xnx8_1/<submission>/` (`--out` moves
them).
