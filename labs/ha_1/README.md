# Lab ha_1: a half adder

Draw `gatelabs__ha_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    SUM  = A xor B
    COUT = A and B

The XOR-XNOR module of lab xnx8_1 makes XN = !(A xor B): two pass nfets for its 0s, a
pfet stack A.B for its 1 at A = B = 0, a feedback pfet gated by SUM restoring its 1 at
A = B = 1; an inverter drives SUM = !XN, and an nfet stack A.B pulls SUM low at A = B = 1,
where XN first reaches only VDD - Vtn (near the inverter's switching point: at ss -40 C
SUM and COUT were far too slow without it). The carry needs three more devices: while
A = B, COUT = A, so a transmission gate (nfet gated by XN, pfet by SUM) passes A onto
COUT; while A != B an nfet gated by SUM pulls COUT to VGND. Twelve devices. SUM is static;
COUT swings rail to rail but is driven through the transmission gate by A's driver (the
reference reaches the rails at both corners).

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's twelve devices placed (n w=0.52, p w=0.64; the SUM
  inverter n 0.52 / p 0.64, the feedback pfet 0.52; L=0.15). n: the SUM inverter and the
  nfet stack VGND-XN-SUM-A-B-VGND, then one pitch apart the pass pair B-A-XN-B-A, which
  shares A with the TG nfet A-XN-COUT and the pull-down COUT-SUM-VGND; p: the SUM
  inverter, the stack VPWR-A-B-XN and the feedback pfet XN-SUM-VPWR (stack middles
  uncontacted), and the TG pfet A-SUM-COUT.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes; `maze` and `track` are the order-dependent alternatives), an `order`, and `cost`, `block` or `fixed` lines
where the router needs help. Mind which gates take SUM: the feedback pfet, the TG pfet and the COUT pull-down;
a gate left floating still passes DRC but fails LVS. Save the two files as `ha_1.sym` and `ha_1.route` in one folder and look
at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on
li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab ha_1 my_ha_1/             # a folder with ha_1.sym + ha_1.route
    gatelabs grade --lab ha_1 gatelabs__ha_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab ha_1 my_ha_1/ --json      # machine-readable
    gatelabs grade --lab ha_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/ha_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__ha_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag, or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, B, SUM, COUT labelled on li1 and no other li1 labels. |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/ha_1/ha_1.cdl`: every device, net and pin must match; a gate not joined to its net shows as an extra net. A failure lists the nets, devices and pins that differ. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, 50 ps edges, 5 fF on each output, 2 ns per vector; SUM and COUT compared with `cells/ha_1/ha_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
