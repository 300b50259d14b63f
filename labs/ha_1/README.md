# Lab ha_1: a half adder

Draw `gatelabs__ha_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B
    COUT = A and B

## The circuit

Twelve devices. The XOR-XNOR module of lab xnx8_1 makes XN = !(A xor B): two pass nfets
for its 0s, a pfet stack A.B for its 1 at A = B = 0, a feedback pfet gated by SUM
restoring its 1 at A = B = 1; an inverter drives SUM = !XN, and an nfet stack A.B pulls
SUM low at A = B = 1, where XN first reaches only VDD - Vtn (near the inverter's switching
point: at ss -40 C SUM and COUT were far too slow without it). The carry needs three more
devices: while A = B, COUT = A, so a transmission gate (nfet gated by XN, pfet by SUM)
passes A onto COUT; while A != B an nfet gated by SUM pulls COUT to VGND. SUM is static;
COUT swings rail to rail but is driven through the transmission gate by A's driver (the
reference reaches the rails at both corners).

What every lab shares (the task, how to find a placement, how each check and the quality
score are computed) is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction |
|---|---|
| A, B | input |
| SUM, COUT | output |

## What you decide

`skeleton.sym` lists the twelve devices with their width ranges and leaves the strips
empty. Hints that leave the placement to you:

- The n graph (seven nfets) is connected with two odd nodes: one run can hold them all.
- The p graph (five pfets) has two components: the transmission gate's pfet between A and
  COUT shares no net with the other four.
- The gates do not pair up evenly: SUM gates one nfet and two pfets, A and B two nfets and
  one pfet each. Some gate columns serve one strip only, and a strip must break or end
  beside them.
- Three gates take SUM (the feedback pfet, the transmission gate's pfet and the COUT
  pull-down); a gate left floating still passes DRC but fails LVS.
- XN falls through a pass nfet against the feedback pfet, which stays on until SUM has
  risen: keep the feedback pfet weaker than the pass nfets.

## Checks particular to this lab

`sim` checks both outputs on all four input vectors; `contention` has nothing to check and
passes.

## Grading

    gatelabs build my_ha_1/
    gatelabs grade --lab ha_1 my_ha_1/             # a folder with ha_1.sym + ha_1.route
    gatelabs grade --lab ha_1 gatelabs__ha_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab ha_1 my_ha_1/ --json      # machine-readable
    gatelabs grade --lab ha_1 submissions/         # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/ha_1/<submission>/` (`--out` moves
them).
