# Lab fa28_1: the mirror full adder

Draw `gatelabs__fa28_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B xor CIN
    COUT = A.B + CIN.(A + B)

The 28-transistor complementary mirror adder. The carry stage makes CN = !COUT: its
pull-down is A.B in series, beside CIN in series with A || B; its pull-up is the same
network mirrored to VPWR (not the dual), which works because the majority function is
self-dual. The sum stage makes SN = !SUM: pull-down A.B.CIN in series, beside CN in series
with A || B || CIN, mirrored likewise. Inverters drive SUM = !SN and COUT = !CN. Every
output is static and full swing. The carry node CN feeds the sum stage: cut it and SUM
is wrong whenever the carry matters.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's 28 transistors placed in one n and one p diffusion run
  (n w=0.52, p w=0.64; the COUT inverter in two fingers of 0.42 um; L=0.15). n: the SUM
  inverter, the COUT inverter's two fingers around COUT, the sum stack A-B-CIN to SN, the
  CN device SN-S3, S3's parallel A, B and CIN to VGND, the carry stack A-B to CN, the CIN
  device CN-C2, C2's parallel A and B to VGND; p: the same, gate for gate. The two COUT
  fingers are there for the diffusion: the networks have four nodes of odd degree
  (VGND, C2, SUM, COUT), and one diffusion run needs an Euler path, which exists only once
  one of them is even. That costs one gate pitch: 17 sites, one more than the kit's fa_1.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes on the skeleton; a negotiation that does not settle in your order restarts in orders of the router's own), an `order`, and `cost` lines where the
router needs help. A, B and CIN each drive several gate columns and CN crosses from the
carry stage into the sum stage, all through the middle of the cell, where the gate
contacts leave little room; the reference puts CIN and CN first and makes bends cheap
(`bend=30`). Save the two files as `fa28_1.sym` and `fa28_1.route` in one folder and look
at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on
li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab fa28_1 my_fa28_1/             # a folder with fa28_1.sym + fa28_1.route
    gatelabs grade --lab fa28_1 gatelabs__fa28_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab fa28_1 my_fa28_1/ --json      # machine-readable
    gatelabs grade --lab fa28_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/fa28_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__fa28_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag, or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, B, CIN, SUM, COUT labelled on li1 and no other li1 labels. |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/fa28_1/fa28_1.cdl`: every device, net and pin must match; a gate not joined to its net shows as an extra net. A failure lists the nets, devices and pins that differ. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, 50 ps edges, 5 fF on each output, 2 ns per vector; SUM and COUT compared with `cells/fa28_1/fa28_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
