# Lab fa28_2: the mirror full adder at x2 drive

Draw `gatelabs__fa28_2` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B xor CIN
    COUT = A.B + CIN.(A + B)

## The circuit

The 28-transistor complementary mirror adder of lab fa28_1 (read its sheet,
`labs/fa28_1/README.md`, first): the carry stage makes CN = !COUT with a pull-down
A.B + CIN.(A || B) and the same network mirrored to VPWR; the sum stage makes SN = !SUM
with A.B.CIN + CN.(A || B || CIN), mirrored likewise; inverters drive SUM = !SN and
COUT = !CN. Every output is static and full swing. This lab is fa28_1 at twice the output
drive: the output inverters' devices have twice fa28_1's widths, so their ranges start
above what one finger holds. The carry node CN feeds the sum stage: cut it and SUM is
wrong whenever the carry matters.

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

- The output inverters' nfets (0.78 um and up) need two fingers at least, since an n
  finger reaches 0.65 um. Count the odd nodes of the n and p graphs again with those
  fingers drawn: the extra edges decide whether one diffusion run per strip is possible.
  The reference is 18 sites wide, as wide as the kit's fa_2.
- The networks are those of fa28_1: the p graph mirrors the n graph gate for gate.
- A, B and CIN each gate several columns and CN crosses from the carry stage into the
  sum stage, all through the band of gate contacts, where little room is left: route the
  nets that cross first, and try `cost` lines (docs/format.md) where the router needs
  help.

## Checks particular to this lab

`sim` checks SUM and COUT on all eight input vectors; `contention` has nothing to check
and passes. A gate not joined to its net shows in LVS as an extra net.

## Grading

    gatelabs build my_fa28_2/
    gatelabs grade --lab fa28_2 my_fa28_2/             # a folder with fa28_2.sym + fa28_2.route
    gatelabs grade --lab fa28_2 gatelabs__fa28_2.mag   # or a .mag, or a .gds
    gatelabs grade --lab fa28_2 my_fa28_2/ --json      # machine-readable
    gatelabs grade --lab fa28_2 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/fa28_2/<submission>/` (`--out` moves
them).
