# Lab xnx8_1: an XOR-XNOR module from A and B alone

Draw `gatelabs__xnx8_1` in the sky130 `unithd` frame (2.72 um high, whole 0.46 um sites
wide, VGND and VPWR met1 rails 0.48 um wide):

    X  = A xor B
    XN = !(A xor B)

No input inverters: XN's 0s come from two pass nfets (the one gated by B passes A,
the one gated by A passes B), its 1 when A = B = 0 from a pfet stack A.B. When A = B = 1
the pass nfets only lift XN to VDD - Vtn; an inverter drives X = !XN, an nfet stack A.B
pulls X low at once (XN at VDD - Vtn sits near the inverter's switching point, which at
ss -40 C made X far too slow), and a feedback pfet gated by X pulls XN the rest of the way
up. Nine devices: the classic eight-transistor module (pass pfets and an nfet stack for X)
leaves X near |Vtp| when A = B = 0. Both outputs reach full swing (the
reference reaches the rails at both corners).

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's nine devices placed (n w=0.52, p w=0.64; the X
  inverter n 0.65 / p 0.50, the feedback pfet 0.52, the stack pfets 0.75; L=0.15). n: the
  X inverter and the nfet stack VGND-XN-X-A-B-VGND, then one pitch apart the pass pair
  A-B-XN-A-B; p: the X inverter and the pfet stack X-XN-VPWR-A-B-XN, then the feedback
  pfet XN-X-VPWR (stack middles uncontacted).
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts, rails
  and pin labels, and fails LVS.

Write the router script: `router negotiated` (nets negotiate shared space, so any `order` routes on the skeleton; a negotiation that does not settle in your order restarts in orders of the router's own), an `order`, and `cost`, `block` or `fixed` lines
where the router needs help. Mind the feedback: the feedback pfet's gate must reach X, not XN; left floating
it still passes DRC but fails LVS. Save the two files as `xnx8_1.sym` and `xnx8_1.route` in one folder and look
at the result with `gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on
li1, VPWR/VGND on met1, implants across the full cell width).

## Running the grader

    gatelabs grade --lab xnx8_1 my_xnx8_1/             # a folder with xnx8_1.sym + xnx8_1.route
    gatelabs grade --lab xnx8_1 gatelabs__xnx8_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab xnx8_1 my_xnx8_1/ --json      # machine-readable
    gatelabs grade --lab xnx8_1 submissions/            # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports (`report.txt`, `report.json`),
scratch files and DRC pictures land in `build/grade/xnx8_1/<submission>/` (`--out` moves
them).

## The checks

Each check scores 0 to 1 and says why; 1 passes. A check that needs an earlier one
(everything needs `build`; `lvs` and `sim` need `extract`) scores 0 with "not run" when
that one produced nothing.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__xnx8_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag, or the .gds reads. |
| template | The unithd frame: areaid.standardc at (0, 0), 2.72 um high, whole sites wide, both met1 rails, VPWR/VGND on met1, the pins A, B, X, XN labelled on li1 and no other li1 labels. |
| drc_magic | Magic DRC (`drc(full)`) with the cell between two kit tap cells and in a two-row abutment array; names the rules, counts, first places, and draws a PNG when it fails. |
| drc_klayout | The same placements through the kit's KLayout deck (FEOL, BEOL, off-grid). |
| extract | Magic extracts devices, C, and R+C; fails when a pin of the reference netlist is missing. |
| lvs | netgen against `cells/xnx8_1/xnx8_1.cdl`: every device, net and pin must match; a feedback pfet whose gate is not joined to X shows as an extra net. A failure lists the nets, devices and pins that differ. |
| sim | The R+C netlist in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector, 50 ps edges, 5 fF on each output, 2 ns per vector; X and XN compared with `cells/xnx8_1/xnx8_1.v` under iverilog at full swing (a 0 at most 10 % of VDD, a 1 at least 90 %). Scored as the share of right output levels. |
