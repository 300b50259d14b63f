# Lab xnx2_1: a DCVSL XOR-XNOR pair

Draw `gatelabs__xnx2_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    X  = A xor B
    XN = !(A xor B)

Differential cascode voltage switch logic: input inverters make AN and BN inside the
cell; X is pulled down by the nfet stacks A.B and AN.BN, XN by A.BN and AN.B; two
cross-coupled pfets load the outputs (the pfet on X is gated by XN, the one on XN by X).
Once settled, one pull-down network and the opposite load are off, so both outputs
reach full swing (the reference reaches the rails at both corners).

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's fourteen devices placed (n w=0.60, p w=0.64, L=0.15):
  one n run from inverter A to inverter B with the four two-nfet stacks between (stack
  middles uncontacted), the inverter pfets over their gates, and the cross-coupled loads
  beyond the n run's right end.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes; `maze` and `track` are the order-dependent alternatives), an `order`, and `cost`, `block` or `fixed` lines
where the router needs help. Mind the cross-coupling: each load's gate must reach the
*opposite* output; a gate left floating still passes DRC but fails LVS and the
simulation. Save the two files as `xnx2_1.sym` and `xnx2_1.route` in one folder and look
at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on
li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab xnx2_1 my_xnx2_1/             # a folder with xnx2_1.sym + xnx2_1.route
    gatelabs grade --lab xnx2_1 gatelabs__xnx2_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab xnx2_1 my_xnx2_1/ --json      # machine-readable
    gatelabs grade --lab xnx2_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/xnx2_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__xnx2_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag (whatever its file name; subcells from the same folder), or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, B, X, XN labelled on li1 and no other li1 labels, and no shape outside the frame (past the rails and the well and implant bands). |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/xnx2_1/xnx2_1.cdl`: every device, net and pin must match; a load pfet whose gate is not joined to the opposite output shows as an extra net. A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, then a device property: W, L, nf, layout value vs reference), then the pins; it lists everything that differs. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, ordered so that each checked output level is reached from a vector driving that output the other way (a charge held on the load cannot pass), 50 ps edges, 5 fF on each output, 2 ns per vector; X and XN compared with `cells/xnx2_1/xnx2_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
