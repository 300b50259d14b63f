# Lab fa16_1: a hybrid full adder

Draw `gatelabs__fa16_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B xor CIN
    COUT = A.B + CIN.(A xor B)

After the 16-transistor DCVSL-CPL-TG hybrid adder: H = A xor B, SUM = H xor CIN,
COUT = A.H' + CIN.H. H and HN = !H come from the XOR-XNOR module of lab xnx8_1: two pass
nfets make HN's 0s, a pfet stack A.B its 1 at A = B = 0, a feedback pfet gated by H
restores its 1 at A = B = 1, an inverter drives H = !HN, and an nfet stack A.B pulls H
low at A = B = 1 (HN then sits at VDD - Vtn, near the inverter's switching point; without
the stack H falls too slowly at the slow cold corner). (A true DCVSL pull-down for
H would need !A and !B, two more inverters; the feedback pfet does the cross-coupled
load's work.) SUM: a transmission gate (nfet gated by HN, pfet by H) passes CIN while
H = 0; while H = 1 an inverter on CIN, powered from H and HN instead of the rails, drives
!CIN. COUT: transmission gates pass CIN while H = 1 and A while H = 0. Eighteen devices,
two more than the sixteen of the seed `000_8df99b108cdb47c5.txt` (the stack; the H inverter's
pfet has a second finger, drawn as a device of its own), and every output reaches the rails: each
is passed through a full transmission gate or driven from H and HN, which are full swing.

**Timing a chain of fa16_1.** COUT is CIN passed through a transmission gate, never
restored, so n cells in a ripple-carry chain form one RC line of n gates in series. Per-cell
Liberty arcs cannot see the resistance of the gates before a cell: in our 4- and 8-bit chains
OpenSTA was 59-64 % under the extracted ngspice CIN->COUT rise (`docs/m2_chains.md`), and an
unbuffered 8-bit chain failed its simulation. Put a kit buffer on the carry every four bits
(`ripple8_fa16_1_buf4` passes) and check such a chain by simulation, not by STA alone.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's 18 devices placed (n w=0.52, p w=0.64, the pfet
  stack 0.68, the feedback pfet 0.42, L=0.15; the H inverter's pfet in two fingers). n: the H inverter and the stack VGND-HN-H-A-B-VGND (sharing H),
  then the pass pair B-A-HN-B-A, which shares A
  with the carry TG nfet A-HN-COUT, the carry TG nfet COUT-H-CIN, the SUM TG nfet
  CIN-HN-SUM and the CIN inverter's nfet SUM-CIN-HN; p: the H inverter, the stack
  VPWR-A-B-HN (middle uncontacted), the feedback pfet and beside it the H inverter's
  second finger, the carry TG pfets A-H-COUT-HN-CIN, and,
  beyond the n run, the SUM TG pfet CIN-H-SUM and the CIN inverter's pfet SUM-CIN-H.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes on the skeleton; a negotiation that does not settle in your order restarts in orders of the router's own), an `order`, and `cost` lines where the
router needs help. H and HN each drive gates in every stage and must cross the whole cell
through the gate-contact band, where little room is left; try cheap bends (`bend=30`),
and keep met1 dear (`met1=10`): a block router must still reach the pins from met1.
Save the two files as `fa16_1.sym` and `fa16_1.route` in one folder and look at the
result with `gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on li1,
VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab fa16_1 my_fa16_1/             # a folder with fa16_1.sym + fa16_1.route
    gatelabs grade --lab fa16_1 gatelabs__fa16_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab fa16_1 my_fa16_1/ --json      # machine-readable
    gatelabs grade --lab fa16_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/fa16_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__fa16_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag, or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, B, CIN, SUM, COUT labelled on li1 and no other li1 labels. |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/fa16_1/fa16_1.cdl`: every device, net and pin must match; a gate not joined to its net shows as an extra net. A failure lists the nets, devices and pins that differ. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, 50 ps edges, 5 fF on each output, 2 ns per vector; SUM and COUT compared with `cells/fa16_1/fa16_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
