# Figures not yet met

Every goal not met and every item of the product's specification not built yet, with what was
measured, where, and why. `make test`
prints this file as its last stage. `tests/integration/docs_unmet.rs` reads every document (each
.md under docs/, README.md, cells/*/*.md, labs/*/README.md, tests/cases/**/README.md) and fails
when one states a miss this list lacks. A statement (paragraph, list item, table row, heading)
states a miss when, outside backticks and fenced code, it holds a miss word ("missed", "miss",
"not met", "not built", "not done", "not yet", "FAIL", "out of reach", "unmet.md", ...: the
test's `MISS_WORDS`) or stands under a heading that holds one; it must carry `(missed: <goal>)`,
where a row here starts with <goal> and names the document in `where`, or `(met since <commit or
run>)` once a later change met it, or take the mark of the paragraph right before its table or
list (or, holding no miss word itself, of a heading above it). docs/m2.md, which `make adders`
writes, is read by its structure: its goal rows marked `no` need their rows here, and its FAIL
points, counted from docs/m2/sweep.csv, need a row naming docs/m2.md that says `<n> of <points>
points FAIL` and names each of our cells failing; each row of docs/m2_cells.md reading
`(missed` needs its cell's row.
No release is cut while a row stands here.

Each goal ends with the source of its limit: "(specification, section N.N)", an item of the
product's specification, or "(docs/spec.toml `<id>`)", a value the project set where the
specification leaves it open, given there with its reason (`tests/integration/docs_limits.rs`).

| goal | measured | where | why |
|---|---|---|---|
| fa16_1 PDP <= 0.6 x kit fa_1 (docs/spec.toml `fa16_1_pdp`) | on the total (cell supply + input pins): 2.253 fJ = 0.92 x fa_1's 2.450 fJ; supply only 0.9771 fJ = 0.83 x fa_1's 1.178 fJ (tt 1.8 V 27 C; `make adders` at 04e9b3b, 2026-12-18) | docs/m2.md, docs/m2/sweep.csv, docs/bench/routers.md, docs/m2_cells.md | the TG carry and the H/HN inverters cost energy the 16-device cell of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)" (section 3) does not show (docs/m2_cells.md, "fa16_1 PDP"); counting the inputs widens the gap, fa16_1's drawing 2.667 uW against fa_1's 2.279 uW |
| fa16_1 correct at every sweep point (specification, section 5.3) | FAIL at tt -40 C 1.0 V: SUM at 0.690 V at the end of a slot (66 checks) | docs/m2.md, docs/bench/routers.md, docs/m2_cells.md | a pass output does not restore at 1.0 V and -40 C; the kit's fa_1 fails at that point too |
| fa28_1 worst delay within 5 % of kit fa_1 at no more area (docs/spec.toml `fa28_1_delay_area`) | delay met (504.2 ps, -9.6 %); area 21.27 against 20.02 um^2 (17 sites against 16) | docs/m2.md, docs/m2_cells.md | the 28 devices with the COUT inverter in two fingers do not route in 16 sites (docs/m2_cells.md, "Routing the full adders, and their widths") |
| ha_1 <= 10 sites (docs/spec.toml `sites`) | 11 sites | docs/m2_cells.md | the 10-site redraw left SUM an undriven pass output above max_transition at every corner |
| xnx8_1 <= 7 sites (docs/spec.toml `sites`) | 9 sites | docs/m2_cells.md | the nine-device netlist's n graph has two components: 9 sites at least |
| xnx2_1 shared-tail variant in 12 sites or fewer (docs/spec.toml `xnx2_1_shared_tail`) | does not route: no placement of 256 routes, and an exact check of the routing grid finds no wiring for the three closest; 14 sites stays | tests/cases/xnx2_1/shared_tail_12/README.md, docs/bench/routers.md | one li1 track each side of the gate-contact row, and both the P/Q and X/XN pairs must cross within the same five columns |
| every cell correct at every adder-sweep point (specification, section 5.3) | 15 of 221 points FAIL: every cell at tt -40 C 1.0 V, ours (fa16_1, fa28_1, fa28_2, ha_1, xnx8_1, xnx2_1, cplsum_1, tgmaj_1) and the kit's (fa_1, fa_2, ha_1, xor2_1, xnor2_1), cplsum_1 also at tt -40 C 1.2 V and tt 27 C 1.0 V | docs/m2.md | low supply and cold: pass outputs and the kit's own cells do not settle within the 10 ns slot |
| OpenSTA within 10 % of the chains' simulated CIN -> COUT (docs/spec.toml `sta_vs_simulation`) | fa16_1's TG carry chain: OpenSTA 48-54 % under the simulated rise and 28-32 % under the simulated fall, at 4 and 8 bits, tt and ss (with the Liberty of the R+C extraction, `make blocks-refresh` of 2026-12-18) | docs/m2_chains.md | per-arc Liberty cannot see eight transmission gates in series as one RC line; the lab sheet says to buffer every 4 bits |
| every M3 LEF with the VDDL met2 strip (specification, section 2.5) | isolo_1 and isohi_1 have none | cells/isolo_1/isolo_1.lef, cells/isohi_1/isohi_1.lef | they work in one domain (VPWR) and draw no VDDL |
| cplsum_1 S max_capacitance of the same order at every corner (docs/spec.toml `max_capacitance_same_order`) | 0.0113 pF at ss_n40C_1v60, 0.20 of its median 0.0558 pF over the nine corners | cells/cplsum_1/cplsum_1__ss_n40C_1v60.lib, docs/liberty.md | not studied further: at ss the output's transition reaches the 1.47 ns the limits are derived at with small loads already (its own drive at the slow corner, or an input capped to a small max_transition: fa16_1's CIN at 0.010 ns at ss -40 C) |
| fa16_1 SUM max_capacitance of the same order at every corner (docs/spec.toml `max_capacitance_same_order`) | 0.0030 pF at ss_n40C_1v60 and 0.0083 pF at ss_027C_1v60, 0.08 and 0.22 of its median 0.0373 pF | cells/fa16_1/fa16_1__ss_n40C_1v60.lib, docs/liberty.md | not studied further: at ss the output's transition reaches the 1.47 ns the limits are derived at with small loads already (its own drive at the slow corner, or an input capped to a small max_transition: fa16_1's CIN at 0.010 ns at ss -40 C) |
| xnx8_1 XN max_capacitance of the same order at every corner (docs/spec.toml `max_capacitance_same_order`) | 0.0028 pF at ss_n40C_1v60 and 0.0075 pF at ss_027C_1v60, 0.08 and 0.20 of its median 0.0366 pF | cells/xnx8_1/xnx8_1__ss_n40C_1v60.lib, docs/liberty.md | not studied further: at ss the output's transition reaches the 1.47 ns the limits are derived at with small loads already (its own drive at the slow corner, or an input capped to a small max_transition: fa16_1's CIN at 0.010 ns at ss -40 C) |
| lsdn_1_vddl1v00 X max_capacitance of the same order at every corner (docs/spec.toml `max_capacitance_same_order`) | at VDDL 1.0 V: 0.00062 pF at tt_n40C_1v80 and 0.0005 pF (the smallest table load) at ss_n40C_1v60, 0.06 and 0.05 of its median 0.0107 pF | cells/lsdn_1/lsdn_1__ss_n40C_1v60_vddl1v00.lib, docs/liberty.md | X is driven from VDDL: at 1.0 V and -40 C its rise is slow at the smallest load already (the row below) |
| every level shifter's output within max_transition at its max_capacitance at every corner and VDDL (docs/spec.toml `max_transition`) | lsdn_1 at ss -40 C, VDDL 1.0 V: X rises in 5.69 ns on the R+C netlist (20-80 % of VDDL; cell_rise 4.64 ns) at the smallest load (0.0005 pF) and slew (0.01 ns), against max_transition 1.5 ns; its library states max_capacitance 0.0005 pF, which no load meets. At every other corner and VDDL each shifter meets it (lsdn_1's least max_capacitance there: 0.00062 pF at tt -40 C, VDDL 1.0 V) | cells/lsdn_1/lsdn_1__ss_n40C_1v60_vddl1v00.lib, docs/liberty.md | X is pulled up by the output inverter's hvt pfet, whose gate drive is VDDL alone: 1.0 V at the slow, cold corner is the point where the crossing sweep's slowest flip is this same edge (27.4 ns, docs/m3.md); the cell shifts there, far slower than the library's limit allows |
| characterization at a third of the CPU time on the R+C netlists (docs/spec.toml `charz_cpu_third`) | 0.58 of the old characterizer's CPU time (659 against 1134 CPU s; mux2i_1, fa16_1, fa28_1 at tt and ss, two pairs in turn on two cores, 2026-12-18), against a target of a third | docs/bench/charz.md | what is left is ngspice's own work: about 270-290 accepted time points a transient at 3 Newton iterations each, most set by the largest step (the stop time over 200); a coarser step or a shorter settling window moved table entries by up to 5 %, past the 0.5 % a change of speed may move one |
| every corner's Liberty regenerated and compared in CI (specification, section 10.6) | tt_027C_1v80 and ss_125C_1v60 only (the shifters at each of their VDDL); ff_n40C_1v95, ff_027C_1v95, ff_125C_1v95, tt_n40C_1v80, tt_125C_1v80, ss_n40C_1v60 and ss_027C_1v60 are regenerated by `make temps` only | docs/liberty.md, docs/bench/charz.md | on the R+C netlists the two corners cost about 1.5 times the C-only characterization they replaced; each further corner adds about 600 CPU s |
| nfet_01v8_lvt only where a low-supply input needs it (specification, section 3.2) | cplsum_1, an M1 cell with no low-supply input, draws four nfet_01v8_lvt (MNI, MNH, MNL, MNS, 0.50 um) | cells/cplsum_1/cplsum_1.cdl, docs/m2_cells.md | the CPL design was drawn with lvt pass nfets and inverter nfets (docs/m2_cells.md); no cplsum_1 of nfet_01v8 alone was drawn or measured |
| nfet W down to 0.36 um (specification, section 3.3) | Magic extracts an nfet narrower than 0.42 um as sky130_fd_pr__special_nfet_01v8 (a pfet_01v8_hvt as special_pfet_01v8_hvt), which the CDLs and the model files the project includes do not have, so such a device fails LVS and cannot be simulated; the labs' device ranges still start below 0.42 um (0.36-0.39 um) | docs/m3.md ("Not done"), labs/*/skeleton.sym | Magic's sky130A extraction names the narrow devices so; not worked around yet |
| LEF antenna data on every signal pin (docs/spec.toml `lef_antenna`) | none of the 16 LEFs carries ANTENNAGATEAREA or ANTENNADIFFAREA; the kit's LEF carries them on every signal pin | cells/*/*.lef, docs/m2_cells.md | adding them to one run set off OpenROAD's antenna repair (ODB-0373) on another net (docs/m2_cells.md); not finished |
| a half-page datasheet (specification, section 7.6) | 392 to 1587 words (`wc -w` of cells/*/*.md on 2026-12-18): tg_1 392, isolo_1 and isohi_1 431, the shifters 747-1128, fa28_1 and fa28_2 1523, fa16_1 1587 | cells/*/*.md, src/views/datasheet.rs, docs/m2_chains.md | the generated sheets carry every table and note; none is cut to half a page yet, and fa16_1's does not say to buffer a long chain (docs/m2_chains.md) |
| antenna lab (specification, section 9.1) | not built | labs/ | next release |
| redundant-contact lab (specification, section 9.2) | not built | labs/ | next release |
| router cost tuning (specification, section 9.3) | the routers' cost settings and their bench exist (docs/bench/routers.md); no tuning of them was done | src/route/, docs/bench/routers.md | next release |
| more drives (specification, section 9.4) | a second drive only for the mirror adder (fa28_2) and the up-shifter (lsup_2); every other cell has one | cells/ | next release |
| the domains block's VDDL cells placed by the placer (specification, section 10.5) | a script puts them in their row, not the placer's fence | blocks/domains/vddl_band.tcl, docs/m3.md | not built |
| planted fault `spacing cut` on every cell (specification, section 10.9) | planted in 10 of the 16 cells (grader cases `m1_spacing`/`m1_sliver`); not in isohi_1, isolo_1, lsdn_1, lsiso_1, lsup_1, lsup_2 (tests/integration/faults_list.rs counts it from the list) | tests/faults/faults.toml, docs/signoff.md | not built yet: the M3 labs' grader cases plant other faults (lsup_1's VDDL via cut, weak pull-down, diode loads; lsiso_1's boxed SLEEP; isolo_1's swapped enable), none a spacing cut |
| planted fault `only contact removed` on every cell (specification, section 10.9) | planted in 10 of the 16 cells (grader cases `no_contact`, foundation's and the adder bench's copies); not in isohi_1, isolo_1, lsdn_1, lsiso_1, lsup_1, lsup_2 | tests/faults/faults.toml, docs/signoff.md | not built yet: no M3 grader case removes the only contact of a node (lsup_1's `vddl_via_cut` cuts a via, not a diffusion contact) |
| planted fault `inputs swapped or inner node cut` on every cell (specification, section 10.9) | planted in 11 of the 16 cells (grader cases `*_cut`, `swapped_*`); not in isohi_1, lsdn_1, lsiso_1, lsup_2, tgmaj_1 | tests/faults/faults.toml, docs/signoff.md | not built yet: those labs have no case that swaps two inputs or cuts an inner node |
| CI run within 30 minutes on two cores (docs/spec.toml `ci_minutes`) | 2209 s at 59a51df (`taskset -c 0,1`, fresh clone, empty home): set-up 189 s, build 302 s, integration tests 1243 s, block flows 463 s; 2825 s at a74424c an hour later, the same work taking 28 % more CPU | docs/bench/ci.md, README.md | what is left is simulation and DRC itself: the Liberty regeneration of every cell at tt and ss (828 CPU s), the level shifters' flip sweeps, Magic per placement, the chains' simulations and the ORFS runs |
| CI per added row cell <= 30 s (docs/spec.toml `ci_per_row_cell`) | 49 s: its lab's grader cases 14.9 s, abutment pairs 11.0 s, characterization 10.1 s, allcells blocks 11.6 s | docs/bench/ci.md | one grading batch, one abutment deck run and one characterization pool share per cell |
| CI per added full adder <= 90 s (docs/spec.toml `ci_per_full_adder`) | 226 s: characterization 109 s (1788 transients a corner for fa28_1), its chain's simulations in the chain block 61 s, a row cell's other 39 s, its adder-bench line 16.4 s | docs/bench/ci.md | a full adder's Liberty at tt and ss and its chain's 103-vector simulations are simulation itself |
| fa16_1 of 16 transistors (specification, section 5.1) | 18 devices (cells/fa16_1/fa16_1.cdl): the 16-transistor adder drawn in 15, plus an nfet stack A.B on H (two) and a second finger of the H inverter's pfet | docs/m2_cells.md, cells/fa16_1/fa16_1.cdl | at ss -40 C 1.60 V the 15-device drawing did not switch inside the characterizer's window: HN rose through the pass nfets only to VDD - Vtn (the stack pulls H low at A = B = 1), and SUM rose through two hvt pfets in series (the finger) (docs/m2_cells.md, "fa16_1 at ss -40 C") |
| xnx8_1 of 8 transistors (specification, section 5.1) | 9 devices (cells/xnx8_1/xnx8_1.cdl): two pass nfets, a pfet stack A.B, a feedback pfet, an inverter and an nfet stack A.B on X | docs/m2_cells.md, cells/xnx8_1/xnx8_1.cdl | the eight-transistor module (pass pfets plus an nfet stack for X) leaves X at about the magnitude of Vtp when A = B = 0, and without the stack on X the output did not switch inside the characterizer's window at ss -40 C (docs/m2_cells.md, "Slow cold corner") |
| the M1 bench reruns (docs/spec.toml `m1_beside_kit`) | `cargo run --release --example m1_bench` at daaf210 (2026-12-18 13:45-13:46 UTC) stopped after 7 of its 8 characterization jobs: the schematic (CDL) of tgmaj_1, arc CIN->COUT, ngspice "timestep too small" at the source driving HN; docs/m1.md's table is the bench's at 15349f5 (run not recorded), with cplsum_1 as it was then | docs/m1.md, examples/m1_bench.rs | not studied: the committed Liberty of tgmaj_1 (the R+C extraction) characterizes; the schematic, with HN driven as an ideal complement of H, does not converge on that arc |
| Liberty state arcs only where a side input sets a state (specification, section 7.5) | every library of lsdn_1, lsup_1 and lsup_2 (126 files, each VDDL and corner) carries, beside its default arc, a state arc with `when : "";` and `sdf_cond : "";` (found by `liberty_check`, the files of 4c3c89b, 2026-12-18) | cells/lsup_1/, cells/lsup_2/, cells/lsdn_1/ | the characterizer writes a state arc for a one-input arc with no side input; an empty condition is not a state, and OpenSTA and liberty-db read it without complaint, so no test saw it; not fixed yet (the three shifters' files at every corner and VDDL would be regenerated) |
