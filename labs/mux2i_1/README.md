# Lab mux2i_1: a 2:1 mux with inverted output

Draw `gatelabs__mux2i_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    Y = !(S ? A1 : A0)

## The circuit

Eight devices. An inverter makes SB = !S inside the cell (S is the only select pin). Two
transmission gates pass A1 (while S = 1) or A0 (while S = 0) onto an internal node M: the
A1 gate is an nfet gated by S with a pfet gated by SB, the A0 gate an nfet gated by SB
with a pfet gated by S. An output inverter drives Y = !M. Y comes from a static inverter,
so it must reach full swing at both grading corners (the reference reaches the rails:
0.00 V and VDD at both).

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md). This lab is worked
through from its device list to the graded cell in
[docs/labs_worked.md](../../docs/labs_worked.md): that page holds this lab's answer, so
try it first.

## Pins

| pin | direction | role |
|---|---|---|
| A0 | input | passed while S = 0 |
| A1 | input | passed while S = 1 |
| S | input | select |
| Y | output | the inverted choice |

## What you decide

`skeleton.sym` lists the eight devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- Both diffusion graphs have two components: the devices on the inverters' nets share
  nothing with the pass gates'. Each strip is two runs with a break between them.
- S gates four devices and SB two: look for one gate order that serves both strips.
- Each transmission gate's nfet and pfet take complementary gates, so in any placement
  with shared columns the pass gates' input nets cannot sit over themselves at both ends:
  some nets must cross the band of gate contacts between the strips. That is the routing
  problem of this lab. Wider devices leave less room for the crossings.
- Swapping A0 and A1 gives a circuit that differs only in its pin names: the build names
  the pass devices that sit between the wrong nets.

## Checks particular to this lab

- `lvs` matches each pin to its net: a cell with A0 and A1 exchanged fails as "failed pin
  matching" even though its devices match.
- `sim` runs all eight input vectors; `contention` has nothing to check and passes.

## Grading

    gatelabs build my_mux2i_1/
    gatelabs grade --lab mux2i_1 my_mux2i_1/             # a folder with mux2i_1.sym + mux2i_1.route
    gatelabs grade --lab mux2i_1 gatelabs__mux2i_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab mux2i_1 my_mux2i_1/ --json      # machine-readable
    gatelabs grade --lab mux2i_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/mux2i_1/<submission>/` (`--out` moves
them).
