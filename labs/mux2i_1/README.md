# Lab mux2i_1: a 2:1 mux with inverted output

Draw `gatelabs__mux2i_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    Y = !(S ? A1 : A0)

Two transmission gates pass A0 (while S = 0) or A1 (while S = 1) onto an internal node M;
an inverter drives Y from M. The complement SB of S comes from an inverter inside the
cell (S is the only select pin). Y is driven by a static inverter, so it must reach full
swing at tt 27 C 1.80 V and ss 125 C 1.60 V (the reference reaches the rails: 0.00 V and
VDD at both corners).

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's eight devices placed (n w=0.60, p w=0.64, L=0.15):
  left, the output inverter (gate M) and the S inverter (output SB) sharing VGND/VPWR;
  right, after a diffusion break, the two TGs sharing M in the middle. The S column turns
  on the A1 nfet and the A0 pfet, the SB column the A0 nfet and the A1 pfet, so A0 and
  A1 swap ends between the strips and must cross the gate-contact band.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes; `maze` and `track` are the order-dependent alternatives), an `order` (the nets that cross the band first),
and `cost`, `block` or `fixed` lines where the router needs help (`met1=0` lets vias land
on the diffusion contacts and keeps the li1 channel beside the gate contacts free). Save
the two files as `mux2i_1.sym` and `mux2i_1.route` in one folder and look at the result
with `gatelabs build <folder>`. You may instead hand in a `.mag` drawn in Magic or a
`.gds` from any editor (pins on li1, VPWR/VGND on met1; keep the implants across the full
cell width as the skeleton's build does).

## Running the grader

    gatelabs grade --lab mux2i_1 my_mux2i_1/             # a folder with mux2i_1.sym + mux2i_1.route
    gatelabs grade --lab mux2i_1 gatelabs__mux2i_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab mux2i_1 my_mux2i_1/ --json      # machine-readable
    gatelabs grade --lab mux2i_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/mux2i_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__mux2i_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag (whatever its file name; subcells from the same folder), or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A0, A1, S, Y labelled on li1 and no other li1 labels, and no shape outside the frame (past the rails and the well and implant bands). |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/mux2i_1/mux2i_1.cdl`: every device and net must match, and each pin must land on the right net: swapping A0 and A1 gives the same circuit with two pins renamed and fails here as "failed pin matching". A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, then a device property: W, L, nf, layout value vs reference), then the pins; it lists everything that differs. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, ordered so that each checked output level is reached from a vector driving that output the other way (a charge held on the load cannot pass), 50 ps edges, 5 fF on each output, 2 ns per vector; Y compared with `cells/mux2i_1/mux2i_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
