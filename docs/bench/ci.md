# CI cost per stage and per cell

What `.ci/run` (`make test`, scripts/test.sh) costs on two cores, stage by stage, and what one
more cell adds to it. scripts/test.sh prints each stage's wall time, each block flow's time, and
each integration test's wall time on its result line (`<12.345 s>`, from scripts/test-times.sh)
with the tests' times summed per module, and the run's total.
The script rebuilds each test's start from libtest's fixed order (no unstable option, no
RUSTC_BOOTSTRAP in CI); checked once beside libtest's own `--report-time` on 19 tests (signoff_drc,
foundation, signoff_lvs; two threads on `taskset -c 2,3`), every time agreed within 8 ms (run not
recorded: the commit and date of that check are not on record).

## Sources

Run: **ci6**, `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` on a fresh
clone of main at 59a51df, 2026-12-17 18:17-18:54 UTC, the machine's other cores nearly idle:
PASS in 2209 s (36.8 min), 4296 s of CPU (194 % of two cores), `git status` clean after it.

Run: **ci7**, the same command (`bash .ci/run` as in ci6) at a74424c (ci6 and two small changes:
the merged layout's database unit, the grader's run_all removed), 2026-12-17 19:05-19:52 UTC (an
hour after ci6), the other cores idle: PASS in 2825 s (set-up 206, build 355, unit 2, integration
1678 (129 tests), cells 8, block flows 576), but 5512 s of CPU (195 %) for the same work that took
4296 s in ci6: the machine ran 28 % slower per unit of work that hour, every stage alike
(grade_cases 658 s against 476 s, the Liberty fixture 546 s against 458 s). Stage figures below
are ci6's; a run's seconds on this kind of machine vary by that much.

Run not recorded: **ci5**, the same command (`bash .ci/run` as in ci6) at 7b50f49 (before this
document's batching), 16:26-17:25 UTC; its date is not on record. The other six cores were busy
with measurements: PASS in 3518 s, 6628 s of CPU (188 %).

Run not recorded: **tools**, the integration tests of 7b50f49 run once more with every tool
(`klayout`, `magic`, `ngspice`, `netgen`, `openroad`, `sta`, `yosys`, `iverilog`) behind a wrapper
that logged each call's user + system CPU and folder (`taskset -c 2-5`, two test threads): where
the CPU went. The wrapper, the command line and the date are not on record.

Run: **ci8**, the same command (`bash .ci/run` as in ci6) at b62c105 (the sign-off LVS of every
cell added), 2026-12-17 23:00-23:52 UTC, while three helpers built and tested on the other six
cores: PASS in 3123 s (set-up 256, build 461, unit 2, integration 1679 (132 tests), cells 8, block
flows 717), 5996 s of CPU (192 %), `git status` clean after it. signoff_lvs_cells took 22.7 s
there, 22.2 s of it in the test that happened to build and extract the 16 cells for views_libs.

Run: **ci9**, the same command (`bash .ci/run` as in ci6) at 2342aae (the readers of Magic's, the
kit deck's and netgen's reports and their tests merged), 2026-12-18 00:31-01:24 UTC, while the
Liberty files were regenerated and block flows ran on the other six cores: PASS in 3145 s (set-up
260, build 487, unit 2 (187 tests), integration 1677 (150 tests), cells 9, block flows 710), 5977 s
of CPU (190 %), `git status` clean after it. The report tests' summed times there:
reports_klayout 67.8 s, reports_netgen 62.6 s, reports_magic 16.2 s, blocks_common 2.7 s (two
tests at a time, so about half of that is wall time).

Run: **ci10**, the same command (`bash .ci/run` as in ci6) at b4b478c (charz_worst_state and the
regenerated Liberty files), 2026-12-18 01:26-02:15 UTC, the other cores nearly idle: PASS in
2931 s (set-up 291, build 425, unit 3 (187 tests), integration 1620 (153 tests), cells 6, block
flows 586), 5701 s of CPU (195 %), `git status` clean after it; charz_worst_state 19.4 s of test
time.

Run: **ci11**, the same command (`bash .ci/run` as in ci6) at 136cdc0 (the Liberty on the R+C
extraction, the shifters per VDDL, the adder bench's input energy; docs/liberty.md,
docs/bench/charz.md), 2026-12-18 06:04-06:51 UTC, two more cores busy for its first 14 minutes,
the rest nearly idle: PASS in 2805 s (set-up 240, build 393, unit 2 (202 tests), integration 1726
(169 tests), cells 6, block flows 438), 5226 s of user CPU (196 %), `git status` clean after it.
Against ci10 the integration stage took 106 s more: views_libs' regeneration of tt and ss on the
R+C netlists with the shifters at each VDDL (`committed_tt_and_ss_cell_files_equal_regenerated_ones`
634 s of test time, the fixture's regeneration inside it), `liberty_rc` 121 s of test time (117 s
the transition at max_capacitance), `charz_shifter_vddl` 15 s, `adders_energy` 28 s; the block
flows took 148 s less (the same flows; ci10's machine was busier).

Run: **ci14**, the same command (`bash .ci/run` as in ci6) at a77424d (each cell's port order one
fact, checked in every view; docs/signoff.md), 2026-12-18 09:17-10:01 UTC, the other six cores
busy with three helpers' block flows throughout: PASS in 2599 s (set-up 191, build 295, unit 2
(205 tests), integration 1709 (175 tests), cells 6, block flows 396), 4824 s of user CPU (196 %),
`git status` clean after it. What that check added, in test time: the 32 swapped-port copies
0.9 s, the five-view order check 0.8 s, views_pins 0.1 s, and the kit inv_1 extracted twice
(unordered, then in the kit's order) 8.1 s in `extracted_inv_matches_the_kit_netlist`: about 10 s
of test time; the rest of the integration stage's 183 s over ci13 (f2c559c, 1525 s for 170 tests;
ci13's record is not in this repository, so that figure cannot be traced from here) was views_libs
and grade_cases beside the busy cores (699 and 543 s of test time).

Run: **ci15**, the same command (`bash .ci/run` as in ci6) at 7e09112 (planted faults as patches;
docs/signoff.md, "Planted faults"), 2026-12-18 10:39-11:31 UTC, with the full integration suite of
another clone on six of the other cores for its first 25 minutes: PASS in 3094 s (set-up 229,
build 362, unit 3 (205 tests), integration 1866 (183 tests), cells 6, block flows 458, the faults
planted in the block runs' outputs 169, the harness's own gate 1), 5652 s of user CPU (193 %),
`git status` clean after it. What the list of planted faults costs on two cores: three fault runs
of the ordinary flows among the block flows (allcells-lef 62 s, allcells-npc 56 s, domains-lef
64 s, where ci14 ran the allcells damaged LEF 56 s, the NPC copy 52 s and the damaged chains
119 s), and after them 169 s (chains-netlist-lef, one ORFS run of the 4-bit chains with the sum
swap and the moved LEF pin, most of it; allcells-abutted-def, domains-routed and chains-bodies
judge copies of finished runs' files in 10 s together); in the integration stage, every cell's
moved LEF pin 8.4 s and the list's own tests under 0.1 s. The domains' LEF-pin fault, not in CI
before, is one of the three. Against ci14 the run took 495 s more: about 230 s is the list, the
rest the busier machine (integration 157 s more on the same tests, the chains block 439 s against
340 s).

Run: **ci16**, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` (no `CI` from outside: .ci/run sets
it) on a fresh clone of 6d38bd7 (the one list: docs/deliverables.toml, docs/spec.toml and each
listed limit's source), 2026-12-18 12:21-13:07 UTC, another CI run on two other cores from 12:32:
PASS in 2725 s (set-up about 198, build 370, unit 3 (208 tests), integration 1576 (196 tests),
cells 7, block flows 390, the faults planted in the block runs' outputs 180, the harness's own
gate 1), 4947 s of user CPU (191 %), `git status` clean after it. What the one list adds in test
time: `signoff_xor::no_cell_of_ours_equals_a_kit_cell` 2.9 s, every other new test
(docs_deliverables, docs_limits, env_reads, charz_incomplete) under 0.03 s each: about 3 s.

Run: **ci17**, `HOME=$(mktemp -d) CI=true taskset -c 4,5 bash .ci/run` on a fresh clone of ffd07f9
(docs_unmet reads every document), 2026-12-18 12:39-13:23 UTC, ci16 on two other cores until
13:07: PASS in 2625 s (set-up about 180, build 347, unit 1 (208 tests), integration 1564 (202
tests), cells 5, block flows 354, planted faults in the outputs 173, gate 1), 4805 s of user CPU
(193 %), `git status` clean after it; the nine docs_unmet tests 0.12 s together.

Run: **ci18**, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of 977e881
(the one list whole: docs_deliverables, docs_limits, docs_unmet), 2026-12-18 13:24-14:08 UTC, with
helpers' builds, benches and a `make adders` run on four other cores: PASS in 2630 s (set-up about
170, build 321, unit 2 (208 tests), integration 1639 (202 tests), cells 6, block flows 347, planted
faults in the outputs 144, gate 1), 4674 s of user CPU (187 %), `git status` clean after it.

Run: **ci19**, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of 4c3c89b
(docs_words, docs_runs, the documents' run lines), 2026-12-18 14:24-15:06 UTC, a helper's tests on
two other cores: PASS in 2503 s (build 283, unit 2 (208 tests), integration 1458 (209 tests), cells
7, block flows 437, planted faults in the outputs 155, gate 2), 4577 s of user CPU (193 %), `git
status` clean after it; docs_words 0.26 s and docs_runs 0.02 s of test time.

Run: **ci4**, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of main at
b49a5fd, 2026-12-17 13:05-14:06 UTC (as this document's first version, db59712, recorded it),
with the machine's other six cores busy: 3636 s. An earlier run, kept for the trend.

Run not recorded: **ci3**, the same command at bb5e385 (103 integration tests), 11:00-11:48 UTC;
its date is not on record: 2852 s. An earlier run, kept for the trend.

## Stages

Runs: ci6 (`HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` at 59a51df,
2026-12-17 18:17-18:54 UTC) and ci5 (the same command at 7b50f49, 16:26-17:25 UTC, its date not on
record), as under Sources.

16 cells: 10 one row high, 6 double height, 3 of them full adders. The set-up is the run's total
less the stages.

| stage | ci5 (s) | ci6 (s) | grows with |
|---|---:|---:|---|
| set-up (Debian's Rust, the crates, the venv, the release build) | 264 | 189 | nothing |
| build (test and bench binaries) | 530 | 302 | source size, not cells |
| unit and property tests (157) | 2 | 3 | nothing measurable |
| integration tests (126 / 128) | 2046 | 1243 | cells, labs' grader cases, cell pairs (below) |
| build every cell, merge the Liberty files | 13 | 9 | cells (0.5 s each) |
| block flows (seven, two at a time, one core each) | 663 | 463 | full adders, row cells, double-height cells |
| **whole run** | **3518** | **2209** | |

Block flows in ci6 (each flow's own time; together 895 s, so the stage's wall time is 0.517 of
their sum): the 4-bit chains of kit fa_1, fa28_1 and fa16_1 in one block 395 s (ORFS 100 s,
sign-off 12 s, ngspice 107 s, 113 s and 58 s per chain), the damaged chains in one block 142 s,
allcells abutting (three groups of 5 in one block) 100 s, abutting with the NPC band moved 68 s,
domains (6 double-height cells) 67 s, allcells 58 s, its damaged LEF 65 s.

## Where the CPU went, and what the batching changed

Run not recorded: the tool CPU is **tools** (7b50f49; its wrapper, command line and date are not on
record, see Sources). The table's before and after figures were each measured on two cores, in
ci5 and ci6 where a cell names them; the other measurements' commands, commits and dates are not
on record.

The tool CPU of the integration tests of 7b50f49 (**tools**), 3583 s in all: ngspice 2064 s
(the Liberty regeneration of views_libs 1109 s, the grader's cases 538 s, M3 sweeps 187 s, the
adder bench 181 s), KLayout 932 s (the grader's cases 699 s in 76 runs, the abutment pairs 190 s),
Magic 579 s (the grader's cases 393 s in 251 runs), netgen 1.7 s (56 runs), OpenROAD and OpenSTA
7 s. What changed, each measured on two cores:

| work | before | after | how |
|---|---:|---:|---|
| build of the test and bench binaries | 433 CPU s (integration 196, measure 179, liberty-db 58) | 162 CPU s (integration 74, measure 33, liberty-db 44, its reader 9) | liberty-db's generic parser was compiled again into each binary that called it: now once, unoptimized, in `crates/liberty-readback` (the tests' parses: 2.8 s instead of 0.9 s) |
| the kit deck on the grader's cases | 76 runs, 699 CPU s, some 9 s a case | one run over the 159 placements of every case, merged side by side: 97 s | `grade::grade_batch` (also `gatelabs grade <folder>`): every submission's checks before DRC, then the deck once over all placements (`signoff::merge`, 32 um apart, markers handed back by x window), then the rest |
| Magic on the grader's cases | 251 runs, 393 CPU s | the same runs, beside the merged KLayout run | not merged: Magic starts in 0.4 s of a 1-2 s run and reads a large flat layout slowly (20 placements merged: 84 s, with 46 s reading the GDS, against some 30 s one by one) |
| netgen | 56 runs, 1.7 CPU s | the same | nothing to gain from one session |
| re-simulated Liberty arcs | 30 sessions, 5.7 CPU s, each halved copy simulated again | the halved copy judged against the same simulated point (`InterpolationCheck::against`); views_libs' inv_1 stand-in dropped (charz_inv checks the same 7x7 pass and failure) | one session per cell would save under 3 s |
| abutment screen | 16 cells against the 442 kit cells 15.5 s; one grader case 1.8 s | 1.3 s; 0.8 s | a junction computed once per pair of side profiles (884 kit sides show a few dozen) |
| characterization of every cell at tt and ss (views_libs) | the full adders could end last, alone on one core | 415 s wall, 828 CPU s (199.5 %) | costliest jobs first (planned simulations x transistors) |
| grade_cases | 981 s in ci5 (beside m3_lsup) | 476 s in ci6; 596 s, 1155 CPU s alone | the merged KLayout run and the faster screen |
| allcells abutting | 3 ORFS runs, 184.5 s | one block, 100.7 s | every group of 5 its own pair of rows in one die (docs/signoff.md) |
| damaged chains | 2 ORFS blocks, 178.6 s, 203 CPU s | one block, 129.7 s, 158 CPU s | each damage judged by its own check: the LEF-damaged chain by its own part of LVS (`lvs_by_chain`), the sum-swapped chain by its own simulation (docs/m2_chains.md) |
| healthy chains | one ORFS block (since c948b53) | the same | |
| adder bench subset | fa28_1 at the reference point simulated twice | once, shared by two tests | |

The abutment screen's edge classes still give 16 classes for 16 cells: the class key holds every drawn
layer near the side edges, so no two of our cells share one yet; the screen covers every pair.

## Integration tests by module (ci6)

Run: ci6, `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` at 59a51df,
2026-12-17 18:17-18:54 UTC (Sources).

Each module's tests' wall times summed: 2477 s for a stage of 1243 s, so a test's share of the
stage's wall time is its own time x 0.502.

| module | tests | seconds | scales with |
|---|---:|---:|---|
| views_libs | 10 | 901.5 | every cell: the shared fixture characterizes each cell at tt and ss (458.4 s in the test that built it), one arc per cell re-simulated (416.1 s, most of it waiting on that fixture) |
| m3_lsup | 5 | 539.9 | fixed: lsup_1, lsdn_1 (436.3 s of it the lsdn_1 rest test, whose three sweeps wait for rayon's workers while grade_cases holds them) |
| grade_cases | 2 | 476.3 | every grader case of every lab: 123 cases in 16 labs |
| signoff_abut | 4 | 186.8 | every ordered pair of cells and each cell beside the kit's edge profiles (every_cell_abuts: 169.3 s) |
| adders | 6 | 137.8 | fixed: the adder bench's CI subset and two damaged copies |
| signoff_drc | 6 | 80.7 | fixed (kit inv_1) |
| views_cold | 1 | 34.5 | the four pass-transistor cells |
| views_lef, views_mag, views_verilog, pin_exit, grade_labs | 12 | 25.5 | every cell |
| the 21 other modules | 82 | 94.1 | fixed |

## Cost of one more cell

Runs: ci6, `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` at 59a51df,
2026-12-17 18:17-18:54 UTC, for the tests' and block flows' times; the characterization per cell
from **tools** (7b50f49), whose date is not on record, and the fixture's CPU measured alone (828 CPU
s, whose run is not recorded: see the table above).

Each figure is seconds of the whole run's wall time on two cores: a test's time x 0.502, a block
flow's time x 0.517. Characterization is taken per cell from the tool CPU of views_libs's fixture
(**tools**, scaled by 828/1109 to the fixture's CPU measured alone) at two cores (x 0.5): a row
cell other than a full adder 20.3 CPU s (the mean of tg_1, mux2i_1, xnx2_1, cplsum_1, tgmaj_1,
ha_1 and xnx8_1), a full adder 219 CPU s (fa16_1 118, fa28_1 257, fa28_2 281), a double-height
cell 4.9 CPU s. A lab's grader cases are grade_cases over 16 labs, 14.9 s, less for a lab
without a level shifter; a level-shifter lab adds its cases' flip sweeps (470 CPU s over four
labs, 59 s a lab). The abutment pairs grow from 16 x 16 to 17 x 17 (33/256 of every_cell_abuts,
an upper bound).

| added | what it adds | seconds |
|---|---|---:|
| row cell | characterization 10.1, its lab's grader cases 14.9, abutment 11.0, other views 0.8, re-simulated arcs 0.2, allcells and its damaged LEF (their time over 10 cells) 6.4, allcells abutting (its time over 10 cells) 5.2, cells 0.5 | **49** |
| double-height cell | characterization 2.5, its lab's grader cases 14.9 (a level shifter 74), abutment 11.0, other views 0.8, domains block (67 s over 6 cells) 5.8, cells 0.5 | **36** (a level shifter **95**) |
| full adder | a row cell's 49 with characterization 109 instead of 10.1, its chain in the chain block (its simulations, 85.5 s for fa16_1's and fa28_1's on average, and a third of ORFS, 33 s) 61, its line in the adder bench (mean of fa16_1 and fa28_1, 32.6 s) 16.4 | **226** |

A pass-transistor cell adds views_cold's 4.3 s as well. The full adder's largest part is its
characterization: 1788 transients at each corner for fa28_1 (6 arcs, 18 sensitizing states,
7 x 7 points, both edges), some 0.14 s each.

## Added since ci6

| change | what CI runs | cost on two cores | run |
|---|---|---|---|
| sign-off LVS of every cell, and W and L just past and inside netgen's tolerance (docs/signoff.md) | 16 netgen runs against each cell's CDL and 128 against copies of it, on the extraction views_libs already made (now `views_support::prepared`, shared): no extraction added | 1.9 s of wall time for both tests together (each prints its own: 1.9 s and 1.8 s, side by side); the module 10.2 s wall, 19.1 CPU s, of which the shared extraction of the 16 cells 14.2 s | (run: `/usr/bin/time taskset -c 2,3 cargo test --release --test integration signoff_lvs_cells:: -- --test-threads 2` at b62c105, 2026-12-17 23:01 UTC) |
| reports read whole (docs/signoff.md): Magic's, the kit deck's and netgen's reports damaged by a shim of the tool ahead of PATH, through `gatelabs signoff` and `gatelabs grade` | `reports_magic` (2 tests: 3 sign-offs, 2 gradings), `reports_klayout` (6: 3 sign-offs, 3 gradings), `reports_netgen` (5: 3 sign-offs, 2 gradings); the readers' unit tests; 5 more `blocks_common` tests on committed reports | `reports_magic` 8.8 s and 9.1 s (two runs), `reports_klayout` 27.8 s, `reports_netgen` 33.6 s wall (54.7 CPU s); unit tests and `blocks_common` about 1 s together | (run: at a929db9, 2edcbe6 and 6dc8fd6, on 2026-12-17 and 2026-12-18, each module alone, `cargo test --release --test integration <module>:: -- --test-threads 2` pinned to two cores of its own, `taskset -c 4,5`, `2,3`, `6,7`, while other builds and tests ran on the other cores; which module ran at which of those commits and dates is not on record) |
| level shifters per VDDL (docs/liberty.md): each shifter regenerated at tt_027C_1v80 and ss_125C_1v60 at every VDDL there (9 jobs a shifter instead of 2: 28 more), one arc per shifter and VDDL re-simulated at tt, every committed .lib file (276, was 144) and every merged library (51, was 9) read by sta, openroad and liberty-db, a garbled copy read, a netlist timed at five VDDL, OpenSTA's power at five VDDL; `charz_shifter_vddl` (2 tests) | `views_libs::` 488.7 s wall, 933 CPU s (14 tests) against 435.5 s, 836 CPU s (10 tests) before: 53 s and 97 CPU s more; `charz_shifter_vddl::` 11.1 s | (run: `/usr/bin/time -v taskset -c 4,5 cargo test --release --test integration views_libs::` on f0039af, 2026-12-18 04:04 UTC, load 9-10 on 8 cores, and on the tree of 136f0f8 with its libraries, 04:22 UTC, load 6-7) |
| the adder bench's input energy (docs/m2.md): every bench deck carries a reference copy of its driver chains; `adders` holds tgmaj_1 at tt 1.8 V 27 C and the new columns to the committed sweep; `adders_energy` re-measures tgmaj_1 and fa16_1 on a deck of its own | one more bench run (tgmaj_1, 9 s), two independent decks (tgmaj_1 8 s, fa16_1 14 s), and the two more inverters per input in each of the module's nine bench runs (fa_1's deck 23.2 -> 26.4 s, fa16_1's 13.0 -> 13.5 s, each alone on one core, two runs each) | about 45 CPU s by its parts, some 23 s of the stage's wall time on two cores. The modules whole: `adders` before, 92.7-98.7 s wall and 141-152 CPU s (four runs); `adders` and `adders_energy` after, 92.9-118.4 s wall and 178-220 CPU s (three runs); 6-8 of the machine's 8 cores were busy with other work, so these spread wide | (run: `/usr/bin/time taskset -c 2,3 cargo test -q --release --test integration adders -- --test-threads=2` with the bench at 04e9b3b and the tests as 9ea1816 commits them, against `adders::` at f0039af, 2026-12-18 04:40-05:15 UTC) |
| the independent Liberty checker (docs/liberty.md, "The independent checker"): every cell at tt and ss, delays and transitions at two table points, every timing sense, every input's capacitance, six damaged copies | 1070 ngspice runs on the R+C netlists | 191 s wall, 348 s user CPU (197 %) for `liberty_check::` (11 tests); 157-178 s in two earlier runs of the same module, the machine's load moving it | (run: `/usr/bin/time -v taskset -c 2,3 cargo test --release --test integration liberty_check::`, 4cc46e9, 2026-12-18) |

## Targets (docs/spec.toml `ci_minutes`, `ci_per_row_cell`, `ci_per_full_adder`), measured in ci6 at 59a51df

Values: the targets, docs/spec.toml `ci_minutes`, `ci_per_row_cell` and `ci_per_full_adder`.

Runs: ci6, `HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run` at 59a51df,
2026-12-17 18:17-18:54 UTC, and ci7, the same command at a74424c, 2026-12-17 19:05-19:52 UTC
(Sources); the per-cell figures as "Cost of one more cell" derives them.

| target | measured | |
|---|---:|---|
| whole `.ci/run` within 30 minutes (1800 s) on two cores | 2209 s (ci6; ci7, the same work an hour later, 2825 s) | (missed: CI run within 30 minutes on two cores) |
| at most 30 s of CI per added row cell | 49 s | (missed: CI per added row cell <= 30 s) |
| at most 90 s of CI per added full adder | 226 s | (missed: CI per added full adder <= 90 s) |

What is left is simulation and DRC itself (missed: CI run within 30 minutes on two cores) (run not
recorded: the figures of this paragraph come from "Where the CPU went" and **tools**, whose runs are
not all on record; which run gave the chains' 257 s is not on record): the Liberty regeneration of every cell at tt and ss
(828 CPU s, 538 of it the two 28-device full adders), the grader's flip sweeps of the level
shifters (470 CPU s: 45 points of 121 ns at a 10 ps step each, which a coarser step would change:
a 100 ps step moved a flip by up to 100 ps) and Magic per placement (393 CPU s), the chains'
103-vector simulations (257 s) and the block flows' ORFS runs.
