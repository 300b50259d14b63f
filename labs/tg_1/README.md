# Lab tg_1: a transmission gate

Draw `gatelabs__tg_1` in the sky130 `unithd` frame (2.72 um high, a whole number of
0.46 um sites wide, VGND and VPWR met1 rails 0.48 um wide on the bottom and top edges):

    Y = A    while EN = 1 and EN_B = 0
    Y floats while EN = 0 and EN_B = 1

## The circuit

Two devices in parallel between A and Y: an nfet gated by EN, which passes a 0 well, and
a pfet gated by EN_B, which passes a 1 well. Together they pass both levels, so Y must
reach full swing. EN_B is always driven as the complement of EN; the other two input
states are never used.

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md). This lab is worked
through from its device list to the graded cell in
[docs/labs_worked.md](../../docs/labs_worked.md): that page holds this lab's answer, so
try it first.

## Pins

| pin | direction | role |
|---|---|---|
| A | input | the signal passed |
| EN | input | turns the nfet on |
| EN_B | input | turns the pfet on; always the complement of EN |
| Y | output | the passed signal |

VPWR and VGND are the rails; the wells are VPB and VNB.

## What you decide

`skeleton.sym` lists the two devices (`device MN ...`, `device MP ...`) with the width
range each may take, and leaves the strips empty. Each device is a strip of one device;
what is left to decide is where their gate columns go, and how wide they are.

- The two gates carry different nets, EN and EN_B, so the nfet and the pfet cannot share a
  plain poly column. Each may have a column of its own, or the two may share a split
  column (`/EN` and `/EN_B`), which needs narrower devices (docs/labs.md, "Split
  columns").
- A and Y each connect the two devices: the fewer wires they need, the shorter and less
  loaded they are.
- The width score compares your cell with the reference's width in sites; a narrower cell
  than the reference is possible.

## Checks particular to this lab

- `sim` applies only the legal vectors (EN_B = !EN) and checks Y only while EN = 1; while
  EN = 0 the model leaves Y floating and no level is checked there.
- `contention` has nothing to check (not a level shifter) and passes.

## Grading

    gatelabs build my_tg_1/                        # GDS, LEF and .mag in build/cells/my_tg_1/
    gatelabs grade --lab tg_1 my_tg_1/             # a folder with tg_1.sym + tg_1.route
    gatelabs grade --lab tg_1 gatelabs__tg_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab tg_1 my_tg_1/ --json      # machine-readable
    gatelabs grade --lab tg_1 submissions/         # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/tg_1/<submission>/` (`--out` moves
them).
