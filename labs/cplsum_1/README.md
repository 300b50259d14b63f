# Lab cplsum_1: the CPL sum of a hybrid adder

Draw `gatelabs__cplsum_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    S = H xor CIN          (HN = !H, always)

## The circuit

A true CPL sum, seven devices: the complementary pass variables CIN and CINN (= !CIN,
from an inverter in the cell) enter an nfet pass network selected by H and HN, so
PN = H ? CIN : CINN = !(H xor CIN), and an output inverter drives S = !PN. An nfet passes
a 1 only up to VDD - Vtn, so the two pass nfets are low-threshold `nfet_01v8_lvt` (strip
kind `n.lvt`: the generator draws lvtn around them and steps the hvtp band back). So is
the output inverter's nfet: at ss -40 C PN first reaches only about 0.8 V, where a
standard nfet is barely on, and S would switch too late at large loads. The CIN
inverter's nfet is lvt too. A level-restoring pfet gated by S pulls PN to VPWR once S has
fallen. HN is always driven as the complement of H; the other two states are never used.
S comes from a static inverter, so it must reach full swing (the reference reaches the
rails at both corners).

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| H, HN, CIN | input (HN = !H) |
| S | output |

## What you decide

`skeleton.sym` lists the seven devices with their width ranges and leaves an `n.lvt` and
a `p` strip empty. Hints that leave the placement to you:

- The four lvt nfets form one connected graph with two odd nodes; the three pfets all
  touch VPWR and have four odd nodes between them.
- H and HN gate one nfet each and no pfet; S gates one pfet (the restorer) and no nfet.
  Those columns have no partner in the other strip.
- An `n.lvt` finger reaches 0.515 um, less than an n finger, since its lvtn must stay
  clear of the rail; and the first lvt gate sits at least 0.76 um from the cell's side
  edge, so an lvt strip cannot start at the cell's first gate column (docs/format.md,
  "Several strips in one row").
- The restorer's gate takes S, the output, and its drain PN; left floating it passes DRC
  but fails LVS. PN falls through a pass nfet against the restorer, which stays on until S
  has risen: keep the restorer no stronger than the pass nfets.

## Checks particular to this lab

`sim` applies only the legal vectors (HN = !H) and checks S; `contention` has nothing to
check and passes.

## Grading

    gatelabs build my_cplsum_1/
    gatelabs grade --lab cplsum_1 my_cplsum_1/             # a folder with cplsum_1.sym + cplsum_1.route
    gatelabs grade --lab cplsum_1 gatelabs__cplsum_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab cplsum_1 my_cplsum_1/ --json      # machine-readable
    gatelabs grade --lab cplsum_1 submissions/             # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/cplsum_1/<submission>/` (`--out` moves
them).
