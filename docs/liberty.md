# The Liberty files: state-dependent arcs, limits, checks

Each cell's Liberty lives in its own folder, one file per corner:
`cells/<cell>/<cell>__<corner>.lib` (nine corners, `make temps`), written by
`src/charz/liberty.rs` from our own ngspice runs on the Magic-extracted R+C netlists (models:
docs/models.md; the netlist below, "The netlist characterized"). Cells without plain logic (tg_1) keep their pass-gate report per corner
beside it, `cells/<cell>/<cell>__<corner>.passgate.json`. A level shifter has one file per
corner and VDDL instead (below, "Level shifters: one library per VDDL").

## The netlist characterized

Each cell is characterized on Magic's R+C extraction (`extresist`, with every coupling and
ground capacitance, `cthresh 0`), the netlist the grader, the adder bench and the chains
simulate, as `views::cell::rc_netlist` writes it: the devices in Magic's order, the resistors
and capacitors sorted and renumbered (Magic writes the capacitors in a different order from run
to run, and the matrix order moves ngspice's results in the fifth digit), capacitors between the
same two nodes summed, and resistors under 1 ohm (the straps between contacts, 26 of fa28_2's
255) merged into one node. The deck uses ngspice's KLU solver. docs/bench/charz.md gives the cost
and how each of those choices was judged (no table entry moved by more than 0.5 %).

Until f0039af the tables came from the C-only extraction (`ext2spice cthresh 0`, no R). Against
it, on the R+C netlist (every cell at tt and ss, `liberty_ratio build/base_c build/rcB4`, runs of
2026-12-18): pin capacitances up to 30 % larger (xnx8_1 B), ha_1 A->COUT cell_fall at [0][0]
0.150 ns against 0.0157 ns (below, "What an entry measures"), fa16_1 COUT's fall_transition
at [1][0] 0.151 against 0.036 ns, and the limits derived from the tables moved with them;
leakage within 0.01 %.

## One file per cell, merged per corner

A cell file is a whole library named `gatelabs__<cell>__<corner>`: the header every
library of ours has (units, thresholds, the corner's operating conditions and voltage maps,
plus VDDL for a cell with that supply, and the table templates of its size), then the
one cell group. `gatelabs characterize cells/<cell> --all-corners` (or
`make temps CELLS=<cell>`) rewrites only that cell's files, so work on different cells
never edits the same file.

Tools that want all cells at a corner (OpenROAD and OpenSTA in the blocks, the tests)
read `build/lib/gatelabs__<corner>.lib` (with level shifters, the library of their VDDL, below), made by `make libs` (`gatelabs liberty-merge
cells/* --out build/lib`, `src/views/cell_libs.rs`) and not committed: the writer's header for the
union of the cells' supplies and table sizes, then the cell groups sorted by name. That's the
same text the characterizer writes for all cells at once. The merge checks that each header is
the writer's (naming file and line if one was hand-edited) and that its one cell is the
folder's; a cell folder without a corner's file fails the merge, which names every missing file.
`gatelabs liberty-split build/lib/gatelabs__<corner>.lib` takes a merged library (and a
`.passgate.json` beside it) apart into the cell folders again.

The committed files were made that way from the merged `lib/` libraries of commit c67b35a,
without simulating again; merging them gives those nine libraries back byte for byte.
`tests/integration/views_libs.rs` checks the split still holds. liberty-db reads every cell from the merged
library and from its own file, and every value (area, leakage, pg_pins, pins, every arc and
table) must be equal. Splitting the merged library must give the committed files back
byte for byte, and a copy of a cell file with one table value changed must show up as exactly that
difference. Both OpenSTA and OpenROAD must read every merged library and every cell file without
warnings. A merge must name a missing cell file.

## Level shifters: one library per VDDL

A level shifter (a cell whose CDL has the pin VDDL: lsup_1, lsup_2, lsiso_1, lsdn_1) works
between two supplies, and its delays depend on both: lsup_1 A->X at tt, the smallest slew and
load, is 0.046 / 0.230 ns (rise / fall) with VDDL at 1.8 V and 0.225 / 1.290 ns at 1.0 V. Its
corner therefore fixes VDDL too, and each (corner, VDDL) has a library of its own:
`cells/<cell>/<cell>__<corner>_vddl<volts>.lib`, e.g. `lsup_1__tt_027C_1v80_vddl1v20.lib`,
library `gatelabs__lsup_1__tt_027C_1v80_vddl1v20`, operating conditions
`tt_027C_1v80_vddl1v20`. The name carries the second supply as the kit names its multi-supply
libraries (`<corner>_<volts>_<volts>`), after the supply pin it sets. A shifter has no file of
the corner alone: those held VDDL = VPWR, the only VDDL they were characterized at before.

Which VDDL: the specification's range, "VDDL 1.0 to 1.8 V into VDDH 1.8 V" (section 6, "M3:
domain-crossing labs", 6.1), at 1.0, 1.2, 1.4, 1.6 and 1.8 V (`charz::corner::LOW_SUPPLY_VOLTS`,
the flip sweep's values, docs/m3.md), each at every corner whose VPWR it does not exceed. VDDL is
the supply shifted up from (or, for lsdn_1, down to) and never above VDDH (6.1); above VPWR an
up-shifter would shift down. So tt (1.80 V) and ff (1.95 V) have all five, ss (1.60 V) four:
1.0-1.6 V. 42 files a shifter, 168 in all.

What changes in characterization (`src/charz/deck.rs`, `procedures.rs`): VDDL is driven by a
source of its own at the corner's VDDL, not tied to VPWR. Every pin is in one domain: an
up-shifter's data inputs (A) in VDDL, its isolation enable (lsiso_1's SLEEP) and outputs in VPWR;
lsdn_1's input in VPWR, its output X in VDDL. An input swings from 0 to its domain's supply, and
every threshold is a fraction of the supply of the pin it is measured on, as the library header
says (50 % for delays, 20-80 % for slews): lsup_1's delay runs from A's VDDL/2 to X's VPWR/2,
lsdn_1's from A's VPWR/2 to X's VDDL/2. An input's capacitance is its charge over its own
domain's supply; internal energy is the energy both supplies deliver minus 1/2 C V^2 of the load
at the output's supply; leakage is both supplies' current times their voltage. An arc simulation
whose output edge has not completed at its stop is run again with a stop four times longer, up to
four times (`procedures::SETTLE_RETRIES`): at low VDDL the shifters are far slower than the
settling window assumes (lsdn_1's X at tt, VDDL 1.0 V, 0.18 pF: 15.2 ns delay, 21.4 ns
transition against a 14 ns window; the up-shifters' fall at ss -40 C, VDDL 1.0 V: 21.6-21.8 ns
at the smallest load). No cell's edge was short of complete after those retries. Neither the
retries nor the rest change any other cell: `gatelabs characterize` of the twelve cells of one
supply at all nine corners (`gatelabs characterize <the twelve cells> --all-corners --out build/...
--no-datasheets` with the sources of 136f0f8, 2026-12-18, 2084 s pinned to two cores) gave their
108 Liberty files and tg_1's nine pass-gate reports byte for byte as committed.

What the library says (`src/charz/liberty.rs`): `voltage_map ("VDDL", <VDDL>)` beside VPWR at the
corner's supply; `pg_pin ("VDDL")` primary_power, `is_level_shifter`, `level_shifter_type`
(LH, or HL for lsdn_1), `std_cell_main_rail` on VPWR as before; every shifter pin states its
level as multi-voltage flows read it, `input_signal_level` on inputs (VDDL on an up-shifter's A,
VPWR on lsiso_1's SLEEP and on lsdn_1's A) and `output_signal_level` on outputs (VPWR, or VDDL on
lsdn_1's X), with `related_power_pin` the same supply. OpenSTA 3.1 takes a pin's voltage from
`voltage_map` through its `related_power_pin` (its switching power of lsdn_1's X is 1/2 C VDDL^2
per transition, checked at every VDDL by `views_libs`); its binary (sta 3.1.0 here) has no
reader for the signal levels (no `signal_level` among its strings), which other flows read.
max_capacitance follows from each VDDL's own tables: lsdn_1's X at tt is 0.0114 pF at 1.0 V and
0.142 pF at 1.8 V.

Merged (`make libs`, `gatelabs liberty-merge`): `build/lib/gatelabs__<corner>.lib` holds the
cells of one supply, and each `build/lib/gatelabs__<corner>_vddl<volts>.lib` every cell, the
shifters at that VDDL (the other cells' groups as in the corner's library). A design whose low
domain runs at 1.2 V reads the `_vddl1v20` library of its corner: blocks/domains does
(docs/m3.md, "Placement in context"). The merge tells a shifter by the VDDL pin of its CDL and
names every missing file, a VDDL's as a corner's.

One miss (docs/unmet.md): lsdn_1 at ss -40 C with VDDL 1.0 V shifts, but its X rises in 5.69 ns
(on the R+C netlist) at the smallest load and slew, above max_transition 1.5 ns, so its max_capacitance (the smallest
load, 0.0005 pF) is met by no load. `views_libs` requires every transition above max_transition
within the limits to be in a file docs/unmet.md names, and every file it names to have one.

Checks (`tests/integration/views_libs.rs`, `m3_lsup.rs`, `charz_shifter_vddl.rs`): CI regenerates
every shifter at tt_027C_1v80 and ss_125C_1v60 at each VDDL and compares with the committed files,
re-simulates one arc per shifter and VDDL at tt, reads every committed file (cells/ must hold
exactly the expected ones) with OpenSTA, OpenROAD and liberty-db, and fails a copy cut short,
missing a brace, with a table renamed or a number garbled, or missing; every VDDL library maps
VDDL at its value and carries the signal levels above. The regression case of issue 25
simulates lsup_1 at tt with VDDL 1.0 V by a deck of its own: cell_rise and cell_fall at [3][3]
agree with `lsup_1__tt_027C_1v80_vddl1v00.lib` within 0.2 % (limit 5 %), while the library of
VDDL = VPWR (what `lsup_1__tt_027C_1v80.lib` held) is 57.6 % and 74.2 % short (on the C-only
netlist, before: 60.1 % and 76.6 %, the per-VDDL library within 0.1 %). Numbers from
`gatelabs characterize cells/* --all-corners` at adf99f2 (2026-12-18, the R+C extraction) and
`cargo test --release --test integration charz_shifter_vddl::` on ebf135e; the C-only ones from
`make temps CELLS="lsup_1 lsup_2 lsiso_1 lsdn_1"` at 914acd4 and the test on d001a2e and, for the
old file, on the same test pointed at f0039af's file.

## State-dependent arcs

For every input-to-output arc the characterizer already simulated each sensitizing side
state (every state of the other inputs in which the input toggles the output) with both
input edges. Each arc is now written as

- one **default** timing group (no `when`): the worst case over all those states, with the
  sense over all of them (`non_unate` when the states disagree); and
- one timing group **per side state**, with `when` (Liberty syntax, e.g. `A0&!A1`),
  `sdf_cond` (SDF/Verilog syntax, `A0 == 1'b1 && A1 == 1'b0`), that state's measured sense
  and its own tables.

Internal power stays one group per related pin (the default's worst case), as in the kit.

**Timing sense is measured**, not taken from the function: every arc simulation also reads
the output's level at the start of the input ramp and at the end, and the characterization
fails, naming cell, corner, arc, table index and state, if the output did not move the way
the function says (`tests/integration/charz_cells.rs` feeds an inverter declared as a buffer and sees
that error). The sense of each state is the direction measured there.

What the state arcs change, at tt 27 C, slew 0.122 ns, load 0.0095 pF (datasheet point):

| Arc | default (worst) rise / fall | per state |
|---|---|---|
| mux2i_1 S->Y | 0.286 / 0.179 | `A0&!A1` (positive_unate) 0.202 / 0.179; `!A0&A1` (negative_unate) 0.286 / 0.167 |

The datasheets (`cells/<cell>/<cell>.md`) list every state arc at tt and ss and explain each
non-unate arc (mux2i_1 S->Y, cplsum_1 CIN/H->S, xnx2_1, tgmaj_1 H->COUT).

### OpenSTA reads and picks them

`tests/integration/views_libs.rs` (`opensta_picks_the_state_arc_under_case_analysis`) times each cell
alone in OpenSTA for every timing group and both output edges: without case analysis the
arrival equals the default table; with the side inputs held by `set_case_analysis` it
equals that state's table (within 2e-5 ns).

### The allcells block, before and after

The same routed result (ORFS, `blocks/allcells/run.sh`, SPEF from OpenRCX) timed with
OpenSTA and the tt library before (commit b36b800) and after this change:

| | before | after |
|---|---|---|
| worst path (i1_S -> chain_out), no case analysis | 1.592 ns, slack 8.408 | 1.592 ns, slack 8.408 (identical report: the default arcs are the worst case) |
| same path, mux2i_1 A0=1, A1=0 held (`set_case_analysis` on its pins) | 1.592 ns; mux S->Y 0.294 ns | 1.516 ns; mux S->Y 0.218 ns (the `A0&!A1` arc) |
| max_capacitance / max_slew violations | none | none |

## What an entry measures

- A delay runs from the input's 50 % crossing to the output's **last** 50 % crossing in the
  direction of its edge, and a transition between the output's last 80 % and 20 % crossings
  (ngspice `rise=LAST` / `fall=LAST`): the input makes one edge per simulation, so an output that
  dips through a threshold and turns back before its edge is measured at the edge, not in the
  glitch. This moved ha_1 A->COUT cell_fall at the smallest slew and the second load from 0.033 ns
  to 0.134 ns at tt on the C-only extraction, and some entries of fa16_1's tables (its TG carry)
  the same way. On the R+C extraction ha_1's COUT at the smallest load also turns back above half
  the supply after its dip and falls for good later: cell_fall at [0][0] is 0.150 ns at tt and
  0.250 ns at ss (0.0157 and 0.0277 ns on the C-only netlist, where the dip stayed under 50 %).
- An input pin's capacitance is the charge its source delivers over one edge at the middle slew
  and the smallest load, over the supply, worst over the states that sensitize its arcs; an
  input that starts no arc (a complement input such as tgmaj_1's and cplsum_1's HN, a pass
  gate's data and enable inputs) is measured in every state of the other inputs and the worst
  kept. Before, such a pin was measured in the first state only: tgmaj_1 HN 0.00144 pF against
  0.00202 pF in its worst state (A=0, CIN=1), cplsum_1 HN 0.00057 against 0.00099 pF (CIN=1),
  tg_1 A 0.00129 against 0.00347 pF (the gate on, Y's side seen through it).

`tests/integration/charz_worst_state.rs` holds both against simulations of its own (its own
decks on Magic's R+C netlist as Magic writes it, its own reading of the waveform): the HN
capacitances of tgmaj_1 and cplsum_1 at tt and ss against their worst state, and ha_1's
A->COUT cell_fall at [0][0] and [0][1] at tt and ss against COUT's last crossing.
`tests/integration/liberty_rc.rs` adds xnx8_1's B->X fall_power at [3][3] against the supply
energy of its worst state, less half its loads' C V^2, within 10 % at tt and ss. Run on the
C-only files of f0039af, every one of these failed: tgmaj_1 HN 0.00203 pF against 0.00231 pF
in its worst state on R+C, cplsum_1 HN 0.00099 against 0.00113 pF, ha_1 [0][0] 0.0157 against
0.152 ns at tt and 0.0277 against 0.251 ns at ss, xnx8_1 fall_power 0.00233 against 0.00546 pJ
at tt (`cargo test --release --test integration charz_worst_state:: liberty_rc::` on 2026-12-18,
the tests of this change against the files of f0039af).

## Limits consistent with max_transition

max_capacitance used to be the largest table load (0.181 pF for x1 cells), where output
transitions reach 2.5-3.3 ns at tt. Now, per output and corner:

- every output promises `max_transition : 1.5` (the largest input slew of the tables);
- the limits below are derived where the tables reach 1.47 ns, 98 % of it
  (`charz::liberty::LIMIT_MARGIN`): between index points a table is interpolated, and on the
  R+C tables a re-simulation at limits derived at the full 1.5 ns landed up to 0.6 % above it
  (fa16_1 A->COUT at ss, a pass output following its input's slew: 1.509 ns);
- an input's `max_transition` is 1.5 ns, unless an output follows that input so closely (a
  transmission-gate path: tgmaj_1 A and CIN -> COUT, ha_1 A -> COUT) that at 1.5 ns the
  output's transition is above the limit even at the smallest load; then the input gets the
  slew where that output's table crosses the limit along its diagonal (slew and load at the same
  fraction of their geometric range), or the smaller slew at which the table at some load up to
  the diagonal's reaches it, so that the output keeps every load up to the diagonal's: tgmaj_1 A
  0.671 ns, ha_1 A 1.329 ns at tt. Capped where the smallest load alone reaches the limit, ha_1's
  A left COUT's second load past it, and COUT's max_capacitance fell to 0.00054 pF at tt (0.079 pF
  now; fa16_1's COUT likewise, 0.00053 pF then, 0.0147 pF now);
- `max_capacitance` is the largest load at which no arc's transition exceeds the limit for any
  input slew up to its input's max_transition (interpolation is linear between index
  points, so each index row, the row at the slew limit, and the first crossing decide it),
  rounded down. At tt: cplsum_1 S 0.0558, mux2i_1 Y 0.0777, tgmaj_1 COUT 0.0704,
  xnx2_1 X 0.0712 / XN 0.0719, ha_1 COUT 0.0792 / SUM 0.0719 pF; tg_1 Y has no tables
  (pass-gate report) and keeps 0.181.

`tests/integration/liberty_rc.rs` simulates every output of every cell at its max_capacitance,
driven from each input at that input's max_transition in the side state whose table is the
largest there, at tt and ss on Magic's R+C netlist with a deck and a reading of the waveform of
its own: no transition may exceed max_transition. On the C-only files of f0039af it failed at 1.60-
1.69 ns (cplsum_1 S 1.689 ns at tt, fa28_1 COUT 1.649 ns). It also holds every output's
max_capacitance at every corner (each VDDL of a shifter apart) to at least a quarter of its median
over the corners: the slowest corner drives about half the median, so a quarter is an artefact of
the derivation (ha_1 COUT at tt was 0.008 of its median); a miss must be a row of docs/unmet.md.

`tests/integration/views_libs.rs` reads every merged library with liberty-db and checks every transition
table at every index slew up to the related input's max_transition (and at that slew) and
every index load up to max_capacitance (and at it): none exceeds the output's
max_transition. A copy with max_capacitance raised to the largest load fails that check.

## Read back with liberty-db

Tests read every Liberty they write, and every committed one, with the `liberty-db` crate
(`tests/integration/liberty_support.rs`): it must parse, know every attribute (none left "undefined"),
and match the kit's `sky130_fd_sc_hd__tt_025C_1v80.lib` in units, thresholds, delay model,
pg_pins (names, types, voltage names) and the attributes the kit's mux2i_1 pins carry. The
datasheet generator keeps our small reader (`charz::liberty_reader`), so that liberty-db
(228 s to compile alone pinned to two cores of this shared machine, dependencies included) is a test-only dependency.
