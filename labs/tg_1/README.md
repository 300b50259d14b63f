# Lab tg_1: a transmission gate

Draw `gatelabs__tg_1`, a transmission gate in the sky130 `unithd` frame (2.72 um high,
a whole number of 0.46 um sites wide, VGND and VPWR met1 rails 0.48 um wide on the
bottom and top edges):

    Y = A    while EN = 1 and EN_B = 0
    Y floats while EN = 0 and EN_B = 1

An nfet gated by EN and a pfet gated by EN_B sit side by side between A and Y. EN_B is
always driven as the complement of EN; the other two input states are never used. Both
devices conduct, so Y must reach full swing: at most 10 % of VDD for a 0 and at least
90 % for a 1, at tt 27 C 1.80 V and at ss 125 C 1.60 V.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: both devices placed on their gate columns (nfet w=0.42, pfet w=0.64,
  L=0.15), diffusion nets still placeholders (`n1 n2`, `p1 p2`), only EN and EN_B pins.
- `skeleton.route`: the negotiated router at default costs.

Name the diffusion nets so the two devices connect A to Y, add `A:in` and `Y:out` to the
`pins` line, and write the router script (`order`, and `cost`, `block` or `fixed` lines
where the router needs help). Save them as `tg_1.sym` and `tg_1.route` in one folder.
Build and look at it with `gatelabs build <folder>` (writes GDS, LEF and .mag).

You may instead draw the cell in Magic and hand in `gatelabs__tg_1.mag`, or hand in a
`gatelabs__tg_1.gds` from any editor. Pins are labels on li1 (A, Y, EN, EN_B) and met1
(VPWR, VGND). If you draw in Magic, keep the nsdm/psdm/hvtp implants across the full
cell width (as the skeleton's build does): Magic otherwise draws them tight around each
diffusion, and the KLayout deck then flags nsdm.1/psdm.1/hvtp.2 next to the kit's tap
cells.

## Running the grader

    gatelabs grade --lab tg_1 my_tg_1/             # a folder with tg_1.sym + tg_1.route
    gatelabs grade --lab tg_1 gatelabs__tg_1.mag   # or a .mag, or a .gds
    gatelabs grade --lab tg_1 my_tg_1/ --json      # machine-readable

Course staff grade a whole class at once: a folder with one subfolder (or one .gds/.mag
file) per student, graded in parallel, with a gradebook of scores per check:

    gatelabs grade --lab tg_1 submissions/         # writes submissions/../gradebook.csv
    gatelabs grade --lab tg_1 submissions/ --csv tg_1.csv

The exit status is 0 only when every check passes. Scratch files, the reports
(`report.txt`, `report.json`) and DRC pictures land in `build/grade/tg_1/<submission>/`
(`--out` moves them).

## The checks

Each check scores 0 to 1 and says why; 1 passes.

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__tg_1`: the symbolic source builds and routes (parse errors give file:line), or Magic reads the .mag (whatever its file name; subcells from the same folder), or the .gds reads. Empty files, files over 20 MB (64 kB for .sym/.route) and a wrong cell name fail here. |
| template | The frame: areaid.standardc with its corner at (0, 0), 2.72 um high, a whole number of sites wide, both met1 rails across the full width, VPWR/VGND labels on met1, every signal pin labelled on li1 over li1 and no other li1 labels, and no shape outside the frame (past the rails and the well and implant bands). Scored as the share of these items that hold. |
| drc_magic | Magic DRC in `drc(full)` style, with the cell between two kit tap cells and in a two-row abutment array (flipped, mirrored, side by side). Lists rule names, counts and where the first violations are; a failing check also writes a PNG of the cell with the violations framed in red. |
| drc_klayout | The same two placements through the kit's KLayout deck (`sky130A_mr.drc`, FEOL, BEOL and off-grid rules). |
| extract | Magic extracts the cell: devices only, with capacitance, and with resistance and capacitance. Fails when the extracted cell lacks a pin of the reference netlist. |
| lvs | netgen compares the extracted devices with the reference netlist `cells/tg_1/tg_1.cdl`. A failure says first what differs in the circuit (device counts by model, then the nets of devices wired differently, then a device property: W, L, nf, layout value vs reference), then the pins; it lists everything that differs. |
| sim | The extracted netlist with R and C is simulated in ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V over every legal input vector (EN_B = !EN), ordered so that each checked output level is reached from a vector driving that output the other way (a charge held on the load cannot pass), inputs with 50 ps edges, 5 fF on Y, each vector held 2 ns. Y is compared with the Verilog model `cells/tg_1/tg_1.v` run under iverilog; vectors where the model leaves Y at `z` (EN = 0) are not checked. Scored as the share of output levels that are right. |

A check that needs an earlier one (everything needs `build`; `lvs` and `sim` need
`extract`) scores 0 with "not run" when that one produced nothing.
