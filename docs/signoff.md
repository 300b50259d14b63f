# Sign-off of every cell

## Every cell, `make check`

Run: `taskset -c 6,7 make check` (`gatelabs signoff cells/*` on all sixteen cells, after `make cells`),
commit ba62825 (cells and source as at 977e881), 2026-12-18 13:29-13:33 UTC, 218 s wall on two
cores with other jobs on four of the machine's other cores; Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321.

```
cplsum_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 12 same-size kit cells is sky130_fd_sc_hd__or4b_4 (16.378 um2 XOR)
  stage times                  DRC between taps 5.2s, DRC abutment array 4.5s, extract+LVS 0.3s, XOR 0.2s
fa16_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 17 same-size kit cells is sky130_fd_sc_hd__dfxtp_1 (22.894 um2 XOR)
  stage times                  DRC between taps 4.2s, DRC abutment array 5.1s, extract+LVS 0.4s, XOR 0.2s
fa28_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 17 same-size kit cells is sky130_fd_sc_hd__dfxtp_2 (23.440 um2 XOR)
  stage times                  DRC between taps 4.9s, DRC abutment array 4.9s, extract+LVS 0.4s, XOR 0.2s
fa28_2: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 10 same-size kit cells is sky130_fd_sc_hd__mux4_2 (22.821 um2 XOR)
  stage times                  DRC between taps 4.7s, DRC abutment array 4.7s, extract+LVS 0.4s, XOR 0.2s
ha_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 12 same-size kit cells is sky130_fd_sc_hd__lpflow_inputisolatch_1 (16.600 um2 XOR)
  stage times                  DRC between taps 4.3s, DRC abutment array 4.5s, extract+LVS 0.3s, XOR 0.2s
isohi_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: no kit cell has this size
  stage times                  DRC between taps 4.3s, DRC abutment array 4.3s, DRC beside kit rows 4.3s, extract+LVS 0.3s, XOR 0.2s
isolo_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: no kit cell has this size
  stage times                  DRC between taps 4.6s, DRC abutment array 4.4s, DRC beside kit rows 4.2s, extract+LVS 0.4s, XOR 0.2s
lsdn_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 3 same-size kit cells is sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (29.367 um2 XOR)
  stage times                  DRC between taps 4.5s, DRC abutment array 4.6s, DRC beside kit rows 4.6s, extract+LVS 0.3s, XOR 0.2s
lsiso_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: no kit cell has this size
  stage times                  DRC between taps 5.3s, DRC abutment array 4.5s, DRC beside kit rows 4.3s, extract+LVS 0.4s, XOR 0.2s
lsup_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: no kit cell has this size
  stage times                  DRC between taps 4.4s, DRC abutment array 4.7s, DRC beside kit rows 5.0s, extract+LVS 0.4s, XOR 0.2s
lsup_2: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  DRC Magic, beside kit rows   clean (0 errors)
  DRC KLayout, beside kit rows clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: no kit cell has this size
  stage times                  DRC between taps 4.6s, DRC abutment array 4.9s, DRC beside kit rows 4.5s, extract+LVS 0.3s, XOR 0.2s
mux2i_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 43 same-size kit cells is sky130_ef_sc_hd__fill_8 (9.310 um2 XOR)
  stage times                  DRC between taps 4.3s, DRC abutment array 4.4s, extract+LVS 0.3s, XOR 0.2s
tg_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 16 same-size kit cells is sky130_fd_sc_hd__fill_4 (2.782 um2 XOR)
  stage times                  DRC between taps 4.3s, DRC abutment array 4.3s, extract+LVS 0.5s, XOR 0.2s
tgmaj_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 19 same-size kit cells is sky130_fd_sc_hd__or2_0 (5.100 um2 XOR)
  stage times                  DRC between taps 4.3s, DRC abutment array 4.5s, extract+LVS 0.3s, XOR 0.2s
xnx2_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 12 same-size kit cells is sky130_fd_sc_hd__dlclkp_1 (20.645 um2 XOR)
  stage times                  DRC between taps 4.3s, DRC abutment array 4.8s, extract+LVS 0.4s, XOR 0.2s
xnx8_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 35 same-size kit cells is sky130_fd_sc_hd__mux2_1 (10.252 um2 XOR)
  stage times                  DRC between taps 5.2s, DRC abutment array 4.4s, extract+LVS 0.5s, XOR 0.2s
checking abutment of 16 cells
abutment: PASS
  screen                       0 of 29312 junctions fail (442 kit cells, 428 with NPC near an edge; edge profiles: hvtp 2, lvtn 1, npc 23, nsdm 5, nwell 7, psdm 19)
    left\right    cplsum_1    fa16_1    fa28_1    fa28_2      ha_1   isohi_1   isolo_1    lsdn_1   lsiso_1    lsup_1    lsup_2   mux2i_1      tg_1   tgmaj_1    xnx2_1    xnx8_1
    cplsum_1             0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    fa16_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    fa28_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    fa28_2               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    ha_1                 0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    isohi_1              0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    isolo_1              0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    lsdn_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    lsiso_1              0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    lsup_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    lsup_2               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    mux2i_1              0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    tg_1                 0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    tgmaj_1              0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    xnx2_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    xnx8_1               0         0         0         0         0         0         0         0         0         0         0         0         0         0         0         0
    kit junctions failing: cplsum_1 0/1768, fa16_1 0/1768, fa28_1 0/1768, fa28_2 0/1768, ha_1 0/1768, isohi_1 0/1768, isolo_1 0/1768, lsdn_1 0/1768, lsiso_1 0/1768, lsup_1 0/1768, lsup_2 0/1768, mux2i_1 0/1768, tg_1 0/1768, tgmaj_1 0/1768, xnx2_1 0/1768, xnx8_1 0/1768
  edge classes                 16 for 16 cells: [cplsum_1] [fa16_1] [fa28_1] [fa28_2] [ha_1] [isohi_1] [isolo_1] [lsdn_1] [lsiso_1] [lsup_1] [lsup_2] [mux2i_1] [tg_1] [tgmaj_1] [xnx2_1] [xnx8_1]
  pair layout                  16 classes, 256 own pairs, 22 kit cells: 7676 instances in 148 rows, 305.0 x 402.6 um
  DRC Magic, pairs             clean (0 errors)
  DRC KLayout, pairs           clean (0 errors)
  stage times                  screen 1.1s, layout 0.3s, Magic 118.4s, KLayout, hierarchical (beside Magic) 85.8s
sign-off: all 16 cells pass, abutment included
```

## LVS against each CDL, and at netgen's tolerance

The specification asks that netgen LVS match a schematic not derived from the layout
(specification, section 10.3): each cell's `cells/<cell>/<cell>.cdl`, written as a netlist, never
extracted. CI runs it for all sixteen cells (`tests/integration/signoff_lvs_cells.rs`) with the
kit's own netgen setup (`sky130A_setup.tcl`), on the Magic extraction that the Liberty tests
make of every cell anyway (`views_support::prepared`, shared with views_libs), so the strict
sign-off LVS costs no extraction of its own.

In the same module, LVS alone must catch a device one step off its schematic. For each cell and
each transistor model it draws (nfet_01v8, nfet_01v8_lvt in cplsum_1, pfet_01v8_hvt), the first
device of the CDL that netgen does not merge with a parallel twin (a finger of a pair would move
the merged total by half the change) gets, in a copy of the CDL written under build/, its W, and
in another copy its L, times 1 + 1.5 t (past) and 1 + 0.5 t (inside), t being the tolerance the
kit's setup file gives that property of that model, read from the file
(`signoff::lvs::kit_property_tolerance`; 0.01 for all three models today, so x1.015 and x1.005).
netgen measures a difference against the two values' mean: x1.015 is 1.49 % off, x1.005 0.50 %
(values: src/signoff/lvs.rs, from the kit's sky130A_setup.tcl).
Past the tolerance the copy must fail LVS with one property mismatch naming that device and
property, the device and net counts equal; inside it, the copy must match. The layout is the cell
as built from its sources, the same GDS whose DRC in both decks grade_cases runs (each lab's
reference case); the module itself runs no DRC.

The devices changed, one per model: cplsum_1 MNI (lvt) and MPI, fa16_1 MNA and MPB, fa28_1 MNS
and MPS, fa28_2 MN1 and MP1, ha_1 MNA and MPB, isohi_1 MN1 and MP1, isolo_1 MNI and MPI, lsdn_1
MN1 and MP1, lsiso_1 MNI and MPI, lsup_1 MNI and MPI, lsup_2 MNI and MPI, mux2i_1 MNS and MPS,
tg_1 MN and MP, tgmaj_1 MNA and MPA, xnx2_1 MNIA and MPIA, xnx8_1 MNA and MPB: 128 copies.

Run `cargo test --release --test integration signoff_lvs_cells:: -- --test-threads 2` pinned to
two cores (`taskset -c 2,3`) at commit b62c105 on 2026-12-17: every cell `Circuits match
uniquely.`; all 64 copies past the tolerance failed naming the device and property, for example
`device MN1 (sky130_fd_pr__nfet_01v8): L is 0.15 in the layout, 0.15225 in the reference`
(fa28_2), and all 64 inside it matched. One thing beside the property: tgmaj_1's graph cannot
tell A from CIN and H from HN but by their names (two transmission gates, COUT = H ? CIN : A), so
when MNA's W or L breaks that tie netgen pairs those pins the other way round and also reports
`Top level cell failed pin matching.`; the copy fails LVS, naming MNA and the property, as the
others do (MPA's copies pair the pins by name).

## Port order

netgen pairs a top cell's pins by name, so a CDL whose `.subckt` line lists two ports the other
way round still matched; a SPICE instance connects by position, so the order is part of the
cell's interface. Each cell's port order is one fact, given by its `pins` lines after the kit's
CDL convention (docs/format.md, `pins`: inputs, supplies by name, outputs; fa28_1 `A B CIN VGND
VNB VPB VPWR COUT SUM`, as the kit's fa_1). The generator writes the GDS labels in that order
(Magic numbers a GDS's ports as it meets their labels) and numbers the .mag's ports in it,
reading the numbers back (`write::mag`); a damaged copy keeps its input's label order
(the tests' `gds_edit`). `signoff::lvs` compares the two `.subckt` lines and fails when they list
the ports in another order, naming both (`port order: layout ... vs reference ...`), whatever
netgen says.

`tests/integration/signoff_lvs_cells.rs` holds each cell's order equal in five places (the
CDL's `.subckt` line, the built layout's labels, the .mag's port indices, the extracted LVS
and R+C netlists), and for every cell two copies of its CDL: one with its first two signal
ports swapped in the `.subckt` line, one with its first two supply ports. Each must fail
sign-off LVS on the order alone: netgen matches it uniquely, with no pin or property
mismatch, and the report names both orders. The unchanged CDL is the case just inside: it
matches (the first test of the module). `tests/integration/views_pins.rs` holds that the
`.sym`, Verilog, LEF and every Liberty file of a cell name the CDL's pins with one direction
each (each view in its own order). The kit's GDS carries no port order (Magic meets inv_1's
labels as `VNB VPB VGND VPWR A Y`), so LVS of an extracted kit cell fails on the order unless
the extraction is given the kit netlist's order first (`signoff::extract_in_order`,
`signoff_lvs.rs`); the grader does the same with its lab's netlist (docs/labs.md).

Run: `cargo test --release --test integration -- signoff_lvs_cells:: views_pins:: --test-threads 2`
pinned to two cores (`taskset -c 0,1`) at commit 93ce8af, 2026-12-18: the five views of every
cell in one order; all 32 swapped copies failed on the order alone with `Circuits match
uniquely.` from netgen (tg_1's signals: `port order: layout A EN EN_B VGND VNB VPB VPWR Y vs
reference EN A EN_B VGND VNB VPB VPWR Y`), 1.7 s after the extraction; the views of all 16 cells
(276 Liberty files) name the same pins; the module and views_pins took 7.7 s with the shared
extraction.


A zero read from half a report would pass a layout, so every DRC and LVS report is read to its end
and its parts checked against each other before a verdict is taken from it, in sign-off
(`gatelabs signoff`), the grader and the block flows alike. A report that is missing, cut short or
garbled is an infrastructure error naming the file and what is wrong
(`ToolError::UnreadableReport`): no verdict, no score, a non-zero exit (`gatelabs grade` stops with
no grade; a block flow ends with `RESULT: ERROR` and status 3). What each reader requires:

- **Magic** (`signoff::magic_drc::read_report`; the blocks' `reports.read_magic_drc`): our script
  writes its marker count and an end line last; the markers read must equal that count, every
  record must be one the script writes, whole, and Magic's own count must be zero exactly when the
  markers are. Magic's count is not the number of markers otherwise: it counts the strips of its
  error plane (tg_1 with a met1 sliver: 4 boxes, a count of 2, in the runs of
  `tests/integration/reports_magic.rs` at a929db9; the damaged chains block: 36 and 10, in
  `bash blocks/chains/run.sh damaged --nproc 1` on 2026-12-17 with the readers of 4912cd3).
- **The kit's KLayout deck** (`signoff::klayout_drc::read_lyrdb`; `reports.read_lyrdb`): the lyrdb
  parsed as XML through its closing tags, every item's category declared, every item a marker, so
  the items counted are the markers read. The grader's and sign-off's merged run reads the merged
  report so too and checks that the per-layout reports split from it hold its items rule by rule;
  a merged report that cannot be read leaves each submission to run the deck alone (its verdict then
  stands), while a submission's own unreadable report stops the grading.
- **netgen** (`signoff::lvs`; `reports.read_netgen`): a verdict only from a report with its `Final
  result:` line and the cell's `Subcircuit pins:` table, every row of the pin tables and mismatch
  listings and every property line parsed, and, beside a match, property mismatches only with
  netgen's `Property errors were found.` line.

The tests remove each report, cut it right after its header, cut it at half and garble one line,
and each must end in that error: on report texts (unit tests of each reader, and
`tests/integration/blocks_common.rs` on the committed reports of `tests/cases/block_reports/`),
and end to end, with a shim of the tool ahead of PATH that runs the real tool and then damages its
report, through `gatelabs signoff` and `gatelabs grade` (`tests/integration/reports_magic.rs`,
`reports_klayout.rs`, `reports_netgen.rs`). A PATH without the tool stops grading naming it (Magic:
`grade_bad_input.rs`; KLayout and netgen: their `reports_` modules); in the block flows a tool that
cannot be started is `RESULT: ERROR` too.

## Abutment

`gatelabs signoff` ends with the abutment check of all the cells it was given
(`src/signoff/abut.rs`); `tests/integration/signoff_abut.rs` runs it in CI on every cell with a `.sym` in
`cells/`, so a new cell joins by being there.

1. **Screen** (`scripts/signoff/abut_screen.py`, KLayout Python): every framed kit cell of
   `sky130_fd_sc_hd.gds` (442) and every one of our cells shows each side edge, as drawn or
   mirrored, to each side edge of each of our cells; on npc, nsdm, psdm, hvtp, lvtn and nwell
   the merged shapes near the edge get the layer's width and spacing check (npc.1/2 0.27,
   nsd/psd/hvtp/lvtn 0.38, nwell 0.84/1.27); an error counts when the junction makes it.
   4 junctions per pair of cells: 5 x (442 + 5) x 4 = 8940. A taller cell meets a stack of
   the shorter one, flipped every other row (the kit's seven double-height cells are in).
2. **Kit edge profiles**: a side's shapes within a layer's reach of the edge. Distinct kit
   profiles: npc 23, nsdm 5, psdm 19, hvtp 2, lvtn 1 (none), nwell 7. A greedy cover picks
   22 kit cells that show all of them (2 of them double height).
3. **One layout, both decks**: for each cell a, a row `tap | a | b1 | tap | a | b2 | tap ...`
   over every cell b, and `tap | b1 | a | tap | ...` in the flipped row above (25 ordered
   pairs in 10 rows); then for each of the 22 kit cells K a band `tap | C | K | C | tap | ...`
   over all our cells C (single-height bands twice, once flipped): 1074 instances in 54 rows,
   74.5 x 146.9 um. Magic drc(full) and the kit deck (feol, beol, offgrid) run once each on it.
4. **Edge classes** (`abut_screen.py`, `src/signoff/abut.rs`): our cells with the same rows
   and, on each side, the same shapes on every drawn layer (diff, poly, li, contacts, metals,
   implants, wells, not only the edge layers) within 1.27 um (the nwell spacing, the widest
   reach of the edge layers) of the edge are one class, and step 3 places only the first cell
   of each class, so its size grows with the square of the class count; the screen still
   meets every cell with every cell and every kit cell. Each deck's markers are then laid on
   the instance frames they meet (`src/signoff/abut_blame.rs`): on one of our cells (alone,
   beside a tap or a kit cell) they are that cell's, on two of ours that pair's (left|right),
   and their count must equal the deck's total. With today's 16 cells every cell is a class
   of its own: their side edges differ within 0.2 um of the edge on diff, licon, li and met1
   (the shared diffusion-contact columns), so no pair could be dropped without dropping a
   junction the decks check. On the edge layers alone there are only 2 classes (single and
   double height); classing on those would leave the diff/li/met1 junctions of most pairs to
   no check, which is why the key takes every layer.

Before the template rule (`tech::EDGE_LAYERS`), the check on the cells as they were (NPC
centred on each cell's gate contacts; its layout then had one pair per row, 94 rows):

```
  screen                       6626 of 8940 junctions fail (442 kit cells, 428 with NPC near an edge; ...)
    left\right    cplsum_1   mux2i_1      tg_1   tgmaj_1    xnx2_1
    cplsum_1             0         0         4         0         0
    mux2i_1              0         0         4         0         0
    tg_1                 4         4         0         4         4
    tgmaj_1              0         0         4         0         0
    xnx2_1               0         0         4         0         0
    kit junctions failing: cplsum_1 1648/1768, mux2i_1 1648/1768, tg_1 2/1768, tgmaj_1 1648/1768, xnx2_1 1648/1768
  DRC Magic, pairs             clean (0 errors)
  DRC KLayout, pairs           242 errors
npc.1 x232 (npc.1 : min. npc width : 0.27um) first at (37.510, 164.375)
npc.2 x10 (npc.2 : min. npc spacing, should be manually merged if less than : 0.27um) first at (40.020, 172.318)
```

(tg_1's two kit failures are npc.2 beside and2_0's left edge; Magic drc(full) does not check
drawn NPC, so only the screen and the kit deck see any of this.) After it: every count above
is zero (the block under `make check` output).

Damaged copies the check must reject (`tests/integration/signoff_abut.rs`):
- mux2i_1 with its NPC put back as a full-width band on its gate contacts (1.175-1.545 um):
  1680 failing junctions (mux2i_1 against every kit cell and every other cell), kit deck
  70 x npc.1 and 2 x npc.2;
- mux2i_1 with an lvtn box 0.05 um from its left edge: screen fails (lvtn space) against
  our cells, not against the kit (which draws no lvtn).

Times (run not recorded: the commits and dates of these runs are not on record; the 16-cell
check of `make check` above, 2026-12-18, gives its own stage times) (machine shared with other jobs): screen 2.4-4.2 s, layout 0.2-0.4 s, Magic 4.9-7.0 s,
KLayout 5.6-10.6 s per check (up to 8.8 / 15.7 / 17.0 s when the machine was busiest), so
13-25 s per check. `tests/integration/signoff_abut.rs` (clean check, damaged-NPC check, lvtn screen)
took 42.0 s pinned to two cores (`taskset -c 0,1`): that is what it adds to CI. The
screen grows with (our cells) x 442, the pair rows with (edge classes)^2 in 2 x (edge classes) rows.
With 16 cells (16 classes: 256 own pairs, 22 kit cells, 7676 instances in 148 rows, 305.0 x
402.6 um) the clean check took screen 18.4-22.7 s, Magic 136.9-181.9 s, KLayout 112.4-134.2 s
(beside Magic), and the module 186.5-245.2 s pinned to two cores (`taskset -c 6,7`, load
about 10 on 8 cores): the same layout before and after classing, so the spread is the
machine's.

## In the grader

The grader (`gatelabs grade`) uses the same screen and the same kit cover on each submission
(`src/grade/checks/edges.rs`, `Context::edge_screen`):

- **`template`** gains one item per side edge: the screen meets that edge with both sides of
  all 442 kit cells and of the submission itself. A failing edge layer is named with the
  y-range drawn at the edge, the first error (rule, y-range, which kit cell side), how many
  kit cell sides and own sides it breaks, and the template's band on that layer. The lab
  case `mux2i_1/npc_old_band` (NPC band moved back to 1.175-1.545 um) reads:

  ```
  template 0.87  13 of 15 template items hold; first problem: left edge: npc drawn at y 1.175-1.545 um
                 would break abutment: merged npc narrower than 0.270 um at y 1.175-1.345 um beside the
                 left side of sky130_fd_sc_hd__a2111o_1, and so beside 824 of 884 kit cell sides and 0 of
                 2 of its own; the template's npc band at the side edges is y 0.975-1.345 um
  drc_magic   1.00  clean between kit taps and in the abutment array (with itself and beside kit cells)
  drc_klayout 0.00  violations: 56 in the abutment array (npc.1 x54, npc.2 x2)
  ```

  and `tg_1/mag_tight_implants` (implants Magic draws tight around each diffusion) now fails
  `template` too: `left edge: nsdm drawn at y 0.110-0.780 um would break abutment ... beside
  884 of 884 kit cell sides`.
- **`drc_magic` / `drc_klayout`**: the abutment array (two rows, C|C, C|M, M|C between taps)
  now also holds the submission on both sides of each of the 22 kit cells of the cover
  (`abut::kit_array`, one layout, so each deck still runs twice per submission, not three
  times). Magic drc(full) does not check drawn NPC, so the npc case passes `drc_magic`.

The references of all five labs of that time still passed every check (run not recorded: the
commits and dates of the before and after runs of this paragraph are not on record) (every lab's does now) (`tests/integration/grade_cases.rs`). Cost: see
docs/bench/grader.md (tg_1 reference alone 7.7 s before, 10.5 s after; a folder of 50 on four
threads 4.0 s per submission before, 5.6 s after, in one session one after the other).
`cargo test --release --test integration grade_cases::` pinned to two cores (`taskset -c 0,1`), before and
after back to back at load average 13: 141 s before, 158 s after (which grades one more case,
npc_old_band); an earlier pair at load 15-20, not back to back, gave 200 s and 339 s.

## The allcells block with our cells abutting

`blocks/allcells/run.sh abutted` (`flow.py --abut`) cuts `cells.txt` into groups of 5 cells,
each sharing its first cell with the group before (tap | 5 cells | tap stays within the kit's
tap distance, LU.3, 15 um; a row of all of them would not), and puts every cell of a group twice
into one block, fixed right after tapcell (`blocks/allcells/abut_place.tcl`, ORFS
`POST_TAPCELL_TCL`): `tap | tg_1 | mux2i_1 | xnx2_1 | cplsum_1 | xnx8_1 | tap` in an R0 row and
the same cells in reverse order in the flipped row right above (sharing its VPWR rail), one such
pair of rows per group, the pairs one above the other about the core's middle with two rows
(tapcell's taps as they were) between one pair and the next; tapcell's taps where the rows go are
removed. Each group's cells form a chain of their own ending in a kit buffer. One ORFS run and
one sign-off (Magic, the kit deck, LVS, OpenSTA) cover every group. No fill or other cell sits
between the abutting cells: the run checks that in `6_final.def` for each group (each x + width =
the next x, one y per row, N then FS, one row apart, no rows shared with another group). A
failing DRC check counts its markers by the group whose rows they hit, by rule where the kit
deck names it. `flow.py --abut --judge-def FILE` runs those row checks alone on a given DEF.
Run pinned to two cores (`taskset -c 2,3`), before the moved-cell check left the flow (below):

```
  group 0 (tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1): rows u0_tg_1 ... u4_xnx8_1 / u5_xnx8_1 ... u9_tg_1 (flipped)
  group 1 (xnx8_1 ha_1 fa28_1 fa28_2 tgmaj_1): rows u10_xnx8_1 ... / ... u19_xnx8_1 (flipped)
  group 2 (tgmaj_1 fa16_1): rows u20_tgmaj_1 u21_fa16_1 / u22_fa16_1 u23_tgmaj_1 (flipped)
  ...
  ok   orfs               6_final.gds written; 0 ERROR lines
  ok   router drc         0 violations in 5_route_drc.rpt
  ok   magic drc(full)    0 errors
  ok   klayout drc        0 errors
  ok   netgen lvs         Final result: Circuits match uniquely.
  ok   all cells placed   10 of our cells in 6_final.v
  ok   abutted rows, group 0 tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1: rows at y 27.2 and 29.92 um, 5 cells each, 8 junctions with no gap, the second flipped on the first
  ok   abutted rows, moved, group 0 tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1: u1_mux2i_1 one site right: u0_tg_1 | u1_mux2i_1: gap 0.460 um; u1_mux2i_1 | u2_xnx2_1: gap -0.460 um
  (the same two lines for groups 1 and 2)
  ok   opensta            wns 0.000
RESULT: PASS (3 abutted groups in one block, 10 cells: tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1 ha_1 fa28_1 fa28_2 tgmaj_1 fa16_1)
```

Until then (run not recorded: the commits and dates of these runs are not on record) each group was an ORFS run and a sign-off of its own: 184.5 s wall for the three
(PASS), against 100.7 s for the one block (PASS; ORFS 80.6 s, of it routing 36 s), both pinned
to two cores (load average about 4 from other work on the machine).

Until the planted faults became files under tests/faults/ ("Planted faults: the one list" below), the
flow also ran the row check on a copy of the DEF with each group's second cell
a site to the right (the `moved` lines above), and a damaged copy, `run.sh abutted-damaged`
(`--damage-npc mux2i_1`), was a run of its own with the first group only (the first 5 cells); it
moved mux2i_1's NPC band 0.2 um up (1.175-1.545 um,
where it sat before the template rule) in the GDS the flow merges; it had to end with the kit deck
reporting npc.1 (it did: `klayout drc 4 errors; npc.1:4 | by group: group 0 (tg_1 mux2i_1 xnx2_1
cplsum_1 xnx8_1): 4`, Magic 0, LVS unique), and the row check run on a copy of the DEF with one
cell a site to the right had to see the gap (`u0_tg_1 | u1_mux2i_1: gap 0.460 um`) (run not recorded:
the commits and dates of the times here are not on record). 67.7 s before
the groups shared a block and 70.5 s after, pinned to two cores. Both
were stages of `make test` (scripts/test.sh); in a full `make test` pinned to two cores (529 s,
load average 10-14) they took 35 s and 39 s, like the plain block (35 s) and its damaged copy
(34 s).

Now the flow plants nothing; the faults are copies made by `tests/faults/run.py`
(tests/faults/faults.toml): `allcells-npc` runs the ordinary `--abut` flow on the first 5 cells
(tests/faults/allcells_first5.txt) with mux2i_1's band moved in the copy's GDS
(tests/faults/allcells_mux2i_1_npc.py), and `allcells-abutted-def` moves u12_fa28_1 a site right
in a copy of the `run.sh abutted` run's 6_final.def (tests/faults/allcells_abutted_move_u12_fa28_1.py)
and judges it with `--judge-def` (run: the command below, `tests/faults/run.py`, bcab186, 2026-12-18). At bcab186 on 2026-12-18, pinned to two cores
(`taskset -c 2,3 .venv/bin/python tests/faults/run.py allcells-lef allcells-npc
allcells-abutted-def --nproc 2`, after `run.sh real` and `run.sh abutted`, both PASS, 53 s and 67 s
wall): RESULT: PASS in 125 s wall; `allcells-npc` 69 s, `klayout drc 4 errors; npc.1:4 | by group:
group 0 (tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1): npc.1:4`; `allcells-abutted-def` under 1 s,
`abutted rows, group 1` failed: `u11_ha_1 | u12_fa28_1: gap 0.460 um; u12_fa28_1 | u13_fa28_2:
gap -0.460 um`; `allcells-lef` 55 s, netgen lvs failed naming `gatelabs__tg_1_0/Y`. With each
fault file's change taken out (the scripts' shift set to 0, the diff's hunk a trailing space; not
committed) the same command gave `RESULT: FAIL`, each fault `NOT caught`.

## Planted faults: the one list

A fault planted to prove a check is test material, so no flow a user runs carries one: the block
flows judge what they are given (no `--damage` option or damaged mode is left in blocks/,
scripts/, src/ or the Makefile), and the code that damaged GDS copies for the tests lives in
tests/integration/gds_edit.rs and tests/support/gds_edit.py. Every planted fault of the project
is one entry of tests/faults/faults.toml, with the designs it is planted in and the check that
must catch it:

- `[[grader]]`: each faulty grader case of tests/cases/<lab>/cases.toml (student submissions,
  specification, section 8.2), run by grade_cases.
- `[[test]]`: the faults the integration tests plant in copies of a cell's GDS, CDL, LEF,
  Liberty or .mag.
- `[[run]]` / `[[fault]]`: the block faults. Each is a file in tests/faults/: a unified diff (a
  LEF, a netlist) or a short Python script (a GDS through KLayout, a routed DEF), whose first line
  says it is a deliberate test bug and whose `# Must be caught by:` line names the check.
  `tests/faults/run.py <run>` mirrors what the flow reads into build/faults/<run>/root (links,
  the changed files copied), plants the run's faults, runs the ordinary flow on the copy, and
  requires each fault's check to fail in the flow's summary.json, its detail naming the fault's
  place; the flow must end `FAIL` with a verdict (exit 1). A run with `from` copies a finished run's
  work folder instead (which must have passed) and judges the copy with the flow's own check of
  that file (`--judge-def`, `--judge-signoff`, `--judge-pwr`, `--judge-bodies`): no second ORFS
  run. Faults that can share one flow invocation share it (the chains' sum swap and LEF pin in one
  block; the domains' VDDL short, placement and VDDL net in one judgement).

The specification's two planted faults are entries: section 4.4, xnx2_1's cross-coupled gate
node cut (grader case `xcouple_gate_cut`), and section 6.4, isolo_1's data and isolation enable
swapped (`swapped_enable`, `swapped_enable_gds`). Each entry that stands for one of section 10.9's
five CI damages says which (`damage`). tests/integration/faults_list.rs reads the list whole (an
unknown or missing field fails it) and holds it to what runs: the grader section equal to the
cases that must fail, each named test present in the integration binary, each block run given to
run.py by scripts/test.sh, each fault file of tests/faults in the list, and the cells a damage is
planted in by no entry listed in docs/unmet.md (today: the spacing cut and the only contact
removed not on the six M3 cells; two inputs swapped or an inner node cut not on isohi_1, lsdn_1,
lsiso_1, lsup_2, tgmaj_1) (missed: planted fault `spacing cut` on every cell) (missed: planted
fault `only contact removed` on every cell) (missed: planted fault `inputs swapped or inner node
cut` on every cell). `tests/faults/selftest.py`, after the block flows, shows run.py's own
gate: a fault that changes nothing is reported `NOT caught` and fails the run, the real one
passes, and a garbled list, a fault file without its header, an unknown run and a missing
`from` run are refused.

`tests/faults/table.py --results <log>` prints the list below from faults.toml and a run's log.

Run: **ci15**, the last run the list below gives the results of: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of 7e09112,
2026-12-18 10:39-11:31 UTC (ci15, docs/bench/ci.md): PASS; every block fault below caught by its
check (its run.py line quoted), `tests/faults/selftest.py` PASS (6 cases), and the integration stage
(183 tests, grade_cases and the tests named below among them) passed, so every grader case failed
as its manifest says and every listed test held.

Block faults (tests/faults/run.py):

| fault | run | breaks | check | spec / damage | last result |
|---|---|---|---|---|---|
| allcells-lef-pin-tg_1-Y | allcells-lef | tg_1's Y pin moved off its shape in the LEF ORFS reads | netgen lvs | LEF pin moved | caught by `netgen lvs`: Final result: Netlists do not match. \| allcells: Netlists do not match.; allcells: Final result: Netlists do not match. \| unmatched: o0_Y, gatelabs__tg_1_0/Y |
| allcells-npc-mux2i_1 | allcells-npc | mux2i_1's full-width NPC band 0.2 um up in the GDS the block merges (where it sat before the template rule) | klayout drc | - | caught by `klayout drc`: 4 errors; npc.1:4 \| by group: group 0 (tg_1 mux2i_1 xnx2_1 cplsum_1 xnx8_1): npc.1:4 |
| allcells-abutted-moved-u12_fa28_1 | allcells-abutted-def | u12_fa28_1 one site right in the routed DEF of `blocks/allcells/run.sh abutted` (a gap beside u11_ha_1) | abutted rows, group 1 | - | caught by `abutted rows, group 1`: xnx8_1 ha_1 fa28_1 fa28_2 tgmaj_1: u11_ha_1 \| u12_fa28_1: gap 0.460 um; u12_fa28_1 \| u13_fa28_2: gap -0.460 um |
| domains-lef-pin-lsup_1-X | domains-lef | lsup_1's X pin moved off its shapes in the LEF ORFS reads | netgen lvs | LEF pin moved | caught by `netgen lvs`: Final result: Top level cell failed pin matching. \| domains: Netlists do not match.; domains: Final result: Top level cell failed pin matching. \| unmatched: gatelabs__isohi_1_0/X, gatelabs__isohi_1_0/A, gatelabs__lsup_2_0/X, out_up, out_iso, gatelabs__lsup_1_0/X, VDD, VSS and 7 more |
| domains-vddl-short | domains-routed | the VDDL strap shorted to the VPWR rail under it in the routed GDS (a met2 riser and a via1) | netgen lvs | - | caught by `netgen lvs`: Final result: Top level cell failed pin matching. \| domains: Netlists do not match.; domains: Final result: Top level cell failed pin matching. \| unmatched: VDD \| no layout match for: VDDL |
| domains-placement-lsiso-up | domains-routed | the VDDL cell u_lsiso moved up one double row in the routed DEF | placement | - | caught by `placement`: VDDL cells on several rows: u_lsdn y 32.64, u_lsup1 y 32.64, u_lsup2 y 32.64, u_lsiso y 38.08 |
| domains-vddl-net-lsdn-on-vdd | domains-routed | u_lsdn's VDDL pin on net VDD in the powered netlist | vddl net | - | caught by `vddl net`: 3 of 4 VDDL pins on net VDDL in the powered netlist; VDDL pins on other nets: u_lsdn on VDD |
| chains-sum-swap-fa_1-S1-S2 | chains-netlist-lef | the kit fa_1 4-bit chain routed from a netlist with its sums S1 and S2 swapped | ngspice tt | - | caught by `ngspice tt`: 103 vectors x 5 outputs (+ carry-propagate twice), 106 differ from the model, on S1, S2; first: vector 3 S1 got 0 want 1 |
| chains-lef-pin-fa28_1-SUM | chains-netlist-lef | fa28_1's SUM pin moved off its shapes in the LEF ORFS reads | own part of lvs | - | caught by `own part of lvs`: netgen cannot match 3 of this chain's: fa28_1_S2, fa28_1_S3, cell gatelabs__fa28_1 |
| chains-body-fa_1-X0 | chains-bodies | one transistor body of ripple4_fa_1's C-only extracted netlist rewired to a node of its own | extracted bodies | - | caught by `extracted bodies`: 1 bodies not on a supply port, first ripple4_fa_1_flat.pex.spice: X0 body body_cut_loose |

Faults the integration tests plant (tests/integration):

| test | breaks | designs | check | spec / damage |
|---|---|---|---|---|
| foundation::a_spacing_cut_fails_both_drc_decks | a met1 cut below the spacing rule (m1.2) in a copy of tg_1's GDS | tg_1 | Magic DRC (full) and the kit's KLayout deck | spacing cut |
| signoff_drc::slivers_below_spacing_fail_both_decks | met1 slivers below the spacing rule in a copy of the kit's inv_1 (the decks' stand-in) | sky130_fd_sc_hd__inv_1 | Magic DRC (full) and the kit's KLayout deck | spacing cut |
| foundation::removing_the_only_contact_of_a_node_fails_lvs | the single licon of tg_1's nfet Y diffusion removed | tg_1 | sign-off LVS | only contact removed |
| signoff_lvs::removing_the_nmos_drain_contacts_fails_lvs | both licons of the kit inv_1's nfet drain removed | sky130_fd_sc_hd__inv_1 | sign-off LVS | only contact removed |
| adders::fa28_1_with_a_contact_removed_fails | a contact removed in a copy of fa28_1's GDS | fa28_1 | the M2 adder bench (simulation against the truth table) | only contact removed |
| adders::xnx2_1_with_a_contact_removed_fails | a contact removed in a copy of xnx2_1's GDS | xnx2_1 | the M2 adder bench (simulation against the truth table) | only contact removed |
| signoff_lvs::a_reference_with_swapped_pins_fails_lvs | A and Y swapped on the devices of the kit inv_1's reference netlist | sky130_fd_sc_hd__inv_1 | sign-off LVS (pin matching) | - |
| signoff_lvs::a_pin_shorted_to_a_rail_is_named_where_it_meets_the_rail | xnx2_1's B pin shorted to a rail | xnx2_1 | extraction (the short named where it meets the rail) | - |
| signoff_lvs_cells::a_w_or_l_just_past_netgens_tolerance_fails_lvs_and_just_inside_passes | one device's W or L 1.5 times netgen's tolerance off in a copy of the CDL, per cell and model | every cell | sign-off LVS (property) | - |
| signoff_lvs_cells::a_cdl_with_two_ports_swapped_fails_sign_off_lvs_on_the_port_order_alone | two signal ports, and two supply ports, swapped in the .subckt line of a copy of the CDL | every cell | sign-off LVS (port order) | - |
| signoff_abut::an_npc_band_back_on_its_gate_contacts_is_caught | mux2i_1's NPC band back where it was before the abutment rule | mux2i_1 | the kit's KLayout deck on the abutment pairs (npc.1) | - |
| signoff_abut::an_lvtn_shape_at_a_side_edge_fails_the_screen | an lvtn shape at mux2i_1's side edge | mux2i_1 | the abutment screen | - |
| m3_lsup::a_fault_only_kit_rows_meet_fails_the_kit_row_placement | stray poly below lsup_1's bottom edge, where only the kit rows have devices | lsup_1 | Magic DRC and the kit's KLayout deck beside kit rows | - |
| views_lef::a_pin_moved_off_its_shape_is_caught | tg_1's pin rectangle moved onto empty li1 in a copy of its LEF | tg_1 | the LEF check (pins on their nets in the GDS) | LEF pin moved |
| views_lef::every_cells_first_input_moved_off_its_shape_is_caught | the first rectangle of each cell's first input pin moved to empty li1 (fa28_1, xnx8_1: onto their last output) in a copy of its LEF | every cell | the LEF check (pins on their nets in the GDS) | LEF pin moved |
| views_libs::one_arc_per_cell_resimulated_lands_within_ten_percent_and_a_halved_delay_fails | one arc's delay halved in a copy of each cell's Liberty (tt) | every cell | the re-simulation of one arc per cell (10 %) | Liberty delay halved |
| views_libs::one_state_dependent_arc_per_cell_resimulated_at_ss_n40c_and_a_halved_one_fails | one state-dependent arc's delay halved in a copy of each cell's Liberty (ss -40 C) | every cell | the re-simulation of one state arc per cell | Liberty delay halved |
| views_libs::a_max_capacitance_raised_to_the_largest_load_fails_the_transition_check | an output's max_capacitance raised to the largest table load in a copy of a Liberty file | every cell | the transition check at max_capacitance | - |
| charz_inv::interpolation_check_passes_on_a_7x7_library_and_catches_a_halved_table | a delay table halved in a copy of a characterized inverter's library | inverter stand-in | the interpolation check | - |
| charz_cells::written_verilog_models_match_the_functions_and_a_wrong_one_is_reported | a Verilog model with a wrong function | every cell | the Verilog model check | - |
| views_mag::a_mag_without_its_mask_hints_loses_the_implant_bands | a .mag written without its mask hints | tg_1 | the .mag drawing comparison | - |
| views_pins::a_pin_renamed_or_turned_around_in_one_view_is_named_and_an_unreadable_view_fails | a pin renamed or turned around in one view of tg_1 (.v, .lef, .lib, .cdl, .sym) | tg_1 | the views' pin-name check | - |

Faulty grader cases (tests/cases/<lab>/cases.toml, run by grade_cases):

| lab | case | check | spec / damage |
|---|---|---|---|
| cplsum_1 | restorer_gate_cut | lvs | inputs swapped or inner node cut |
| cplsum_1 | m1_spacing | drc_klayout | spacing cut |
| cplsum_1 | no_contact | lvs | only contact removed |
| fa16_1 | carry_select_cut | lvs | inputs swapped or inner node cut |
| fa16_1 | m1_spacing | drc_klayout | spacing cut |
| fa16_1 | no_contact | lvs | only contact removed |
| fa28_1 | carry_to_sum_cut | lvs | inputs swapped or inner node cut |
| fa28_1 | m1_spacing | drc_klayout | spacing cut |
| fa28_1 | no_contact | lvs | only contact removed |
| fa28_2 | carry_to_sum_cut | lvs | inputs swapped or inner node cut |
| fa28_2 | m1_spacing | drc_klayout | spacing cut |
| fa28_2 | no_contact | lvs | only contact removed |
| ha_1 | carry_gate_cut | lvs | inputs swapped or inner node cut |
| ha_1 | m1_spacing | drc_klayout | spacing cut |
| ha_1 | no_contact | lvs | only contact removed |
| isolo_1 | swapped_enable | build | spec 6.4 inputs swapped or inner node cut |
| isolo_1 | swapped_enable_gds | lvs | spec 6.4 inputs swapped or inner node cut |
| lsiso_1 | boxed_sleep | build | - |
| lsup_1 | vddl_via_cut | lvs | inputs swapped or inner node cut |
| lsup_1 | weak_pulldown | build | - |
| lsup_1 | weak_pulldown_gds | contention | - |
| lsup_1 | diode_loads_source | build | - |
| lsup_1 | diode_loads | contention | - |
| mux2i_1 | swapped_inputs | build | inputs swapped or inner node cut |
| mux2i_1 | swapped_inputs_gds | lvs | inputs swapped or inner node cut |
| mux2i_1 | npc_old_band | template | - |
| mux2i_1 | m1_spacing | drc_klayout | spacing cut |
| mux2i_1 | no_contact | lvs | only contact removed |
| mux2i_1 | kit_topology | lvs | - |
| tg_1 | mag_tight_implants | template | - |
| tg_1 | bad_syntax | build | - |
| tg_1 | wrong_top | build | - |
| tg_1 | mag_missing_cell | build | - |
| tg_1 | m1_sliver | drc_klayout | spacing cut |
| tg_1 | no_contact | lvs | only contact removed |
| tg_1 | pins_shorted | extract | - |
| tg_1 | swapped_enable | build | inputs swapped or inner node cut |
| tg_1 | swapped_enable_gds | sim | inputs swapped or inner node cut |
| tg_1 | pfet_below_range | build | - |
| tg_1 | pfet_above_range | build | - |
| tg_1 | pfet_below_range_gds | lvs | - |
| tg_1 | pfet_above_range_gds | lvs | - |
| tg_1 | floating_pfet_diffusion | lvs | - |
| tg_1 | pin_off_device | build | - |
| tg_1 | shape_outside_frame | template | - |
| tg_1 | ordered_twice | build | - |
| tg_1 | route_error_um | build | - |
| tgmaj_1 | m1_spacing | drc_klayout | spacing cut |
| tgmaj_1 | no_contact | lvs | only contact removed |
| xnx2_1 | xcouple_gate_cut | lvs | spec 4.4 inputs swapped or inner node cut |
| xnx2_1 | m1_spacing | drc_klayout | spacing cut |
| xnx2_1 | no_contact | lvs | only contact removed |
| xnx2_1 | shared_tail_12 | build | - |
| xnx2_1 | fixed_met1_on_rail | build | - |
| xnx2_1 | fixed_li1_on_rail | build | - |
| xnx2_1 | b_shorted_to_vpwr | extract | - |
| xnx8_1 | feedback_gate_cut | lvs | inputs swapped or inner node cut |
| xnx8_1 | m1_spacing | drc_klayout | spacing cut |
| xnx8_1 | no_contact | lvs | only contact removed |
