# Lab cplsum_1: the CPL sum of a hybrid adder

Draw `gatelabs__cplsum_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    S = H xor CIN          (HN = !H, always)

A true CPL sum: the complementary pass variables CIN and CINN (= !CIN, from an inverter
in the cell) enter an nfet pass network selected by H and HN, so PN = H ? CIN : CINN =
!(H xor CIN), and an output inverter drives S = !PN. An nfet passes a 1 only up to
VDD - Vtn, so the two pass nfets are low-threshold `nfet_01v8_lvt` (strip kind `n.lvt`:
the generator draws lvtn around them and steps the hvtp band back). So is the output
inverter's nfet: at ss -40 C PN first reaches only about 0.8 V, where a standard nfet is
barely on, and S would switch too late at large loads. A
level-restoring pfet gated by S pulls PN to VPWR once S has fallen. HN is always driven as
the complement of H; the other two states are never used. S comes from a static inverter,
so it must reach full swing (the reference reaches the rails at both corners).

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's seven devices placed (every nfet `nfet_01v8_lvt` w=0.50,
  p w=0.64, output inverter pfet 0.50, restorer pfet w=0.64, L=0.15). n: the CIN
  inverter and the output inverter sharing VGND, then one pitch apart the pass pair
  CIN-H-PN-HN-CINN (all kept 0.76 um from the cell sides for their lvtn); p: the two
  inverters' pfets, and the restorer PN-S-VPWR beyond the pass pair's gates.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes; `maze` and `track` are the order-dependent alternatives), an `order`, and `cost`, `block` or `fixed` lines
where the router needs help. Mind the restorer: its gate takes S, the output, and its
drain PN; left floating it passes DRC but fails LVS. Save the two files as `cplsum_1.sym` and `cplsum_1.route` in
one folder and look at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is
accepted too (pins on li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab cplsum_1 my_cplsum_1/             # a folder with cplsum_1.sym + cplsum_1.route
    gatelabs grade --lab cplsum_1 gatelabs__cplsum_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab cplsum_1 my_cplsum_1/ --json      # machine-readable
    gatelabs grade --lab cplsum_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/cplsum_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__cplsum_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag (whatever its file name; subcells from the same folder), or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins H, HN, CIN, S labelled on li1 and no other li1 labels, and no shape outside the frame (past the rails and the well and implant bands). |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/cplsum_1/cplsum_1.cdl`: every device, net and pin must match. A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, then a device property: W, L, nf, layout value vs reference), then the pins; it lists everything that differs. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector (HN = !H), ordered so that each checked output level is reached from a vector driving that output the other way (a charge held on the load cannot pass), 50 ps edges, 5 fF on each output, 2 ns per vector; S compared with `cells/cplsum_1/cplsum_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
