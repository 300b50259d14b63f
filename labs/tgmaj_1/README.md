# Lab tgmaj_1: the transmission-gate carry of a hybrid adder

Draw `gatelabs__tgmaj_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    COUT = A.HN + CIN.H  =  H ? CIN : A          (HN = !H, always)

Two transmission gates share COUT: one passes A while H = 0, the other CIN while H = 1.
HN is always driven as the complement of H (with H = HN the cell would short A to CIN).
Both paths are full TGs, so COUT reaches full swing (the reference reaches the rails at
both corners), but it is not restoring: the A or CIN driver drives it.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's four devices placed (n w=0.52, p w=0.64, L=0.15). The
  HN column turns on the A nfet and the CIN pfet, the H column the CIN nfet and the A
  pfet, so A and CIN swap ends between the strips; A, CIN and COUT all have to cross the
  gate-contact band. Columns 0-1 are left free for those crossings (next to the H and HN
  pin contacts nothing can cross).
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes; `maze` and `track` are the order-dependent alternatives), an `order`, and `cost`, `block` or `fixed` lines
where the router needs help. Save the two files as `tgmaj_1.sym` and `tgmaj_1.route` in
one folder and look at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is
accepted too (pins on li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab tgmaj_1 my_tgmaj_1/             # a folder with tgmaj_1.sym + tgmaj_1.route
    gatelabs grade --lab tgmaj_1 gatelabs__tgmaj_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab tgmaj_1 my_tgmaj_1/ --json      # machine-readable
    gatelabs grade --lab tgmaj_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/tgmaj_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__tgmaj_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag (whatever its file name; subcells from the same folder), or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, CIN, H, HN, COUT labelled on li1 and no other li1 labels, and no shape outside the frame (past the rails and the well and implant bands). |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/tgmaj_1/tgmaj_1.cdl`: every device, net and pin must match. A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, then a device property: W, L, nf, layout value vs reference), then the pins; it lists everything that differs. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector (HN = !H), ordered so that each checked output level is reached from a vector driving that output the other way (a charge held on the load cannot pass), 50 ps edges, 5 fF on each output, 2 ns per vector; COUT compared with `cells/tgmaj_1/tgmaj_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
