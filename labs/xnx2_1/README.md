# Lab xnx2_1: a DCVSL XOR-XNOR pair

Draw `gatelabs__xnx2_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    X  = A xor B
    XN = !(A xor B)

## The circuit

Differential cascode voltage switch logic, fourteen devices. Input inverters make AN and
BN inside the cell. X is pulled down by two stacks of two nfets, A.B and AN.BN; XN by
A.BN and AN.B (each stack's middle node is its own: M1 to M4 in the device list). Two
cross-coupled pfets load the outputs: the pfet on X is gated by XN, the one on XN by X.
Once settled, one pull-down network and the opposite load are off, so both outputs reach
full swing (the reference reaches the rails at both corners).

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, B | input |
| X, XN | output |

## What you decide

`skeleton.sym` lists the fourteen devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- The n graph (ten nfets) is connected and has exactly two nodes of odd degree, so one
  run without a break can hold every nfet; VGND is on many of its edges. The stack middles
  need no contact.
- The p graph (four pfets) has four odd nodes: it needs two runs, or a break.
- The two loads' gates, X and XN, gate no nfet: their columns have no n partner.
- Each load's gate must reach the *opposite* output. A gate left floating still passes
  DRC but fails LVS and the simulation.
- The circuit is ratioed: when an output falls, its two-nfet stack fights the load pfet,
  which stays fully on until the other output has risen. Choose the widths inside the
  ranges with that in mind; wider devices also leave less room for wires crossing the
  band of gate contacts.

## Checks particular to this lab

`sim` checks both outputs on all four input vectors; `contention` has nothing to check and
passes.

## Grading

    gatelabs build my_xnx2_1/
    gatelabs grade --lab xnx2_1 my_xnx2_1/             # a folder with xnx2_1.sym + xnx2_1.route
    gatelabs grade --lab xnx2_1 gatelabs__xnx2_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab xnx2_1 my_xnx2_1/ --json      # machine-readable
    gatelabs grade --lab xnx2_1 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/xnx2_1/<submission>/` (`--out` moves
them).
