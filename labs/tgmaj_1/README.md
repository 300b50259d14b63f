# Lab tgmaj_1: the transmission-gate carry of a hybrid adder

Draw `gatelabs__tgmaj_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    COUT = A.HN + CIN.H  =  H ? CIN : A          (HN = !H, always)

## The circuit

Four devices: two transmission gates share COUT; one (nfet gated by HN, pfet by H)
passes A while H = 0, the other (nfet gated by H, pfet by HN) passes CIN while H = 1. HN
is always driven as the complement of H (with H = HN the cell would short A to CIN). Both
paths are full TGs, so COUT reaches full swing (the reference reaches the rails at both
corners), but it is not restoring: the A or CIN driver drives it.

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, CIN | input (the two values passed) |
| H, HN | input (HN = !H) |
| COUT | output |

## What you decide

`skeleton.sym` lists the four devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- Each graph is a chain of two devices through COUT.
- Each transmission gate's nfet and pfet take complementary gates. Sharing plain gate
  columns (each column one gate net for both strips) puts A under CIN at one end and CIN
  under A at the other, and then A and CIN must cross the band of gate contacts; split
  columns keep the ends in line but need narrower devices (docs/labs.md, "Split
  columns").
- Beside the H and HN pins' gate contacts (whose met1 landings are kept free) no wire can
  cross the band: a crossing needs a column without a pin contact.

## Checks particular to this lab

`sim` applies only the legal vectors (HN = !H) and checks COUT; `contention` has nothing
to check and passes.

## Grading

    gatelabs build my_tgmaj_1/
    gatelabs grade --lab tgmaj_1 my_tgmaj_1/             # a folder with tgmaj_1.sym + tgmaj_1.route
    gatelabs grade --lab tgmaj_1 gatelabs__tgmaj_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab tgmaj_1 my_tgmaj_1/ --json      # machine-readable
    gatelabs grade --lab tgmaj_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/tgmaj_1/<submission>/` (`--out` moves
them).
