# Lab fa28_1: the mirror full adder

Draw `gatelabs__fa28_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B xor CIN
    COUT = A.B + CIN.(A + B)

## The circuit

The 28-transistor complementary mirror adder. The carry stage makes CN = !COUT: its
pull-down is A.B in series, beside CIN in series with A || B; its pull-up is the same
network mirrored to VPWR (not the dual), which works because the majority function is
self-dual. The sum stage makes SN = !SUM: pull-down A.B.CIN in series, beside CN in series
with A || B || CIN, mirrored likewise. Inverters drive SUM = !SN and COUT = !CN. Every
output is static and full swing. The carry node CN feeds the sum stage: cut it and SUM
is wrong whenever the carry matters.

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, B, CIN | input |
| SUM, COUT | output |

## What you decide

`skeleton.sym` lists the 28 devices with their width ranges and leaves the strips empty.
Hints that leave the placement to you:

- The n graph is connected and has four nodes of odd degree, and so has the p graph:
  as they stand, each needs two runs and a break. A second finger on a device between two
  odd nodes makes both even (docs/labs.md), for one gate column instead of a break's
  three positions. The reference is 17 sites wide, one more than the kit's fa_1.
- The pull-up is the pull-down mirrored, so the p graph is the n graph with VGND renamed
  VPWR and each inner node renamed: a path of one is a path of the other, gate for gate.
- A, B and CIN each gate several columns, and CN crosses from the carry stage into the
  sum stage, all through the band of gate contacts in the middle of the cell, where
  little room is left. The reference routes CIN and CN first with cheap bends
  (`cost bend=30`).

## Checks particular to this lab

`sim` checks SUM and COUT on all eight input vectors; `contention` has nothing to check
and passes. A gate not joined to its net shows in LVS as an extra net.

## Grading

    gatelabs build my_fa28_1/
    gatelabs grade --lab fa28_1 my_fa28_1/             # a folder with fa28_1.sym + fa28_1.route
    gatelabs grade --lab fa28_1 gatelabs__fa28_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab fa28_1 my_fa28_1/ --json      # machine-readable
    gatelabs grade --lab fa28_1 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/fa28_1/<submission>/` (`--out` moves
them).
