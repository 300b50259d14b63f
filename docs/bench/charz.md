# Characterization cost (gatelabs characterize / views tests)

## On the R+C extraction (2026-12-18)

Runs: `RAYON_NUM_THREADS=2 taskset -c <two cores> gatelabs characterize cells/* --corners tt,ss
--out build/<run> --no-datasheets`, once with each characterizer of the first table below
(f0039af; b807d15; b807d15 with `.option klu`; adf99f2 without its limit changes), 2026-12-18
(the start and end time of each is not on record), the machine's load 6-8.5 on 8 cores.

The Liberty files are characterized on Magic's R+C extraction (`extresist`, the netlist the
grader, the adder bench and the chains simulate), in the form `views::cell::rc_netlist` gives it
(devices in order, resistors and capacitors sorted and renumbered, capacitors between the same
two nodes summed). The runs were on the 8-core machine of this session, its other cores busy with other runs (load 6-8.5), so single
times move by 10-30 %; the ratio below is from runs in turn on the same two cores.

| run | characterizer | CPU s (user), 16 cells at tt and ss | fa28_1 / fa28_2 job s at tt |
|---|---|---|---|
| C-only | f0039af (the parasitic-C netlist) | 813 | 124 / 116 |
| A | b807d15: the R+C netlist, ngspice's SPARSE solver | 2048 | 640 / 532 |
| B1 | A with `.option klu` | 1280 | 198 / 212 |
| B4 | B1 with resistors under 1 ohm merged (adf99f2 without its limit changes) | 1203 | 191 / 239 |

On the R+C netlists a cell has two to three times the circuit equations of its C-only netlist
(fa28_2: 415 against 185) at the same time points and Newton iterations (60 transients of fa28_2
at tt: 18507 against 18616 accepted points, 3.5 iterations a point); with SPARSE, factoring took
5.6 of 12.3 s of analysis against 0.5 of 4.3 s on the C-only netlist (`rusage all`) (run not
recorded: ngspice's `rusage all` on fa28_2's tt deck of run A and of the C-only run, 2026-12-18;
the command line and its start time are not on record). KLU's
ordering removes most of that on the two mirror adders (640 to 198 s); on the smaller cells it
gains little, and ngspice's device evaluation is then the largest share.

Run: `python3 scripts/charz/deck_stats.py <deck> 100` on the decks `make temps` wrote at adf99f2
and on three of run A's decks (b807d15), one core of its own, 2026-12-18 05:55 UTC.

Where the time goes, per cell and corner (the first 100 transients of each deck; the counters are
ngspice's own, the shares of the transient analysis time): on the decks of `make temps` at
adf99f2 (KLU, the merge), and three of A's decks (SPARSE, no merge) beside them.

| deck | characterizer | transients | run | equations | points a transient | iterations a point | analysis s | load | factor | solve |
|---|---|---|---|---|---|---|---|---|---|---|
| mux2i_1 tt | adf99f2 | 600 | 100 | 99 | 270 | 2.78 | 2.16 | 56 % | 21 % | 7 % |
| mux2i_1 ss | adf99f2 | 600 | 100 | 99 | 262 | 2.68 | 1.64 | 55 % | 21 % | 7 % |
| fa16_1 tt | adf99f2 | 1788 | 100 | 212 | 285 | 3.05 | 4.80 | 55 % | 24 % | 7 % |
| fa16_1 ss | adf99f2 | 1788 | 100 | 212 | 271 | 3.03 | 4.60 | 55 % | 23 % | 7 % |
| lsup_1 tt, VDDL 1.8 V | adf99f2 | 100 | 100 | 128 | 287 | 2.98 | 2.91 | 55 % | 23 % | 7 % |
| lsup_1 ss, VDDL 1.6 V | adf99f2 | 100 | 100 | 128 | 273 | 2.96 | 2.67 | 55 % | 23 % | 7 % |
| mux2i_1 tt | A | 600 | 100 | 99 | 270 | 2.78 | 2.03 | 56 % | 22 % | 6 % |
| fa16_1 tt | A | 1788 | 100 | 214 | 285 | 3.05 | 6.23 | 51 % | 31 % | 7 % |
| lsup_1 tt | A | 100 | 100 | 129 | 287 | 2.97 | 2.98 | 55 % | 24 % | 7 % |

A transient is one input edge of one arc in one side state at one (slew, load) point: 49 a
state and edge with the 7x7 tables (mux2i_1: 3 arcs, 600 transients; fa16_1: 6 arcs, 1788;
lsup_1 at one VDDL: 1 arc, 100). About 200 of a transient's time points are set by its largest
step (the stop time over 200) and the rest by the step control at the edges.

### Each change against the tables before it

Run not recorded: `cargo run --release --example liberty_ratio -- <before> <after>` on the
libraries of runs A, B1 and B4 above and of three more characterizer variants (the last three
rows), 2026-12-18 (the heading of "On the R+C extraction"); the commit the example ran at and the variants'
characterization runs are not on record.

`cargo run --release --example liberty_ratio -- <before> <after>` compares every number of the
two sets of files (every table entry, pin capacitance, leakage and limit of 16 cells at tt and
ss); a change is |after - before| over the larger of |before|, a hundredth of its table's
largest magnitude, and for an energy the half C V^2 it is computed from. A change of speed may
move no entry by more than 0.5 %.

| change | delay | transition | energy | capacitance | leakage | accepted |
|---|---|---|---|---|---|---|
| A to B1: KLU | 0.007 % | 0.062 % | 0.009 % | 0.000 % | 0.105 % | yes |
| B1 to B4: resistors under 1 ohm merged | 0.084 % | 0.453 % | 0.041 % | 0.007 % | 0.167 % | yes |
| A to B4: both | 0.084 % | 0.453 % | 0.041 % | 0.007 % | 0.095 % | yes |
| B1 to B1 + merge under 10 ohm + device bypass | 0.255 % | 0.537 % | 0.158 % | 0.031 % | 0.167 % | no |
| B1 to B4 + device bypass | 0.119 % | 0.509 % | 0.040 % | 0.031 % | 0.167 % | no |
| B1 to B1 + largest step the stop time over 50, not 200 | 2.960 % | 5.212 % | 1.038 % | 0.078 % | 0.000 % | no |

The worst transition change of B4 is fa28_2's SUM rise_transition at tt, index [2][0] (0.03595
to 0.03579 ns). A coarser largest step moved tgmaj_1's COUT cell_rise at ss [6][0] by 3 % (the
output following a 2.5 ns input ramp a few ps behind it) and ha_1's COUT rise_power at [6][0]
by 1 %: the step is kept.

### The ratio (missed: characterization at a third of the CPU time on the R+C netlists)

Runs: `RAYON_NUM_THREADS=2 taskset -c 4,5 gatelabs characterize cells/mux2i_1 cells/fa16_1
cells/fa28_1 --corners tt,ss --no-datasheets`, each into a folder of its own, the characterizer
of b807d15 (A) and of adf99f2 in turn, two pairs, 2026-12-18 05:20-05:57 UTC, the machine's other
six cores busy.

Old (A, b807d15) and new (adf99f2: KLU and the merge): new over old **0.58 of the CPU
time** (median; the pairs 0.54 and 0.62), 659 against 1134 CPU s, 336 against 573 s wall. The
target is a third. The three cells are a row cell and two full adders; a level shifter's runs
differ between the two (the new characterizer runs one at five VDDL), so none is in the pairs.
An earlier pair of the same kind with device bypass on and lsup_1 for fa28_1 gave 0.79 (run not recorded:
its commit and times are not on record; KLU gains little on the cells smaller than the mirror
adders). Over all 16 cells at tt and ss, run once each (not in turn): B4 1203 against A 2048
CPU s, 0.59 (run: the first table's runs, `gatelabs characterize cells/* --corners tt,ss`,
b807d15 and adf99f2, 2026-12-18).

CI regenerates tt_027C_1v80 and ss_125C_1v60 (and the shifters at every VDDL of those two
corners), as before; R+C at those two corners costs about 1.5 times the C-only characterization
it replaced (1203 against 813 CPU s) (run: the first table's runs, `gatelabs characterize cells/*
--corners tt,ss`, adf99f2 and f0039af, 2026-12-18), so no further corner was added (docs/liberty.md, docs/unmet.md)
(missed: every corner's Liberty regenerated and compared in CI).

## On the C-only extraction (before 2026-12-18)

Run not recorded: the figures of this section and of the three sections below were measured on
the five cells of that time and came into this document with its first version (1800cec); the
commit each run was made at and its date are not on record, only that they predate 2026-12-18
(the heading). Each section names its command.

The sections below were measured when the tables came from the netlists with parasitic C only
(Magic `ext2spice cthresh 0`): on the 8-core build machine (shared with other jobs while
measuring, so single numbers move by 10-30 %), ngspice 45, 7x7 production tables, one ngspice
session per cell and corner.

How to reproduce:

```
cargo bench --bench measure -- charz_every_cell   # tt + ss on 1 thread, then on all
make temps                                         # all 9 corners, all cells
RAYON_NUM_THREADS=2 cargo test --release --test integration views_libs:: -- --test-threads=2   # the CI check on 2 threads
```

## Per cell and corner (tt_027C_1v80 and ss_125C_1v60)

Run not recorded: `cargo test --release --test views_bench -- --ignored --nocapture` (the
measurement now `cargo bench --bench measure -- charz_every_cell`) on the five cells of that time
and their C-only netlists; its commit and date are not on record (see "On the C-only extraction"
above).

`charz_every_cell` (benches/measure/charz_every_cell.rs), the five cells of that time from their extracted netlists (it now runs every cell). "sim share" is ngspice's own
"Total analysis time" over the wall time of its process; the rest is model loading and
parsing (about 0.2 s per session with the combined-model includes).

| cell | corner | arcs | sims | 1 thread: job s | sim share | 8 threads: job s |
|---|---|---|---|---|---|---|
| cplsum_1 | tt_027C_1v80 | 2 | 412 | 10.7 | 94 % | 13.5 |
| cplsum_1 | ss_125C_1v60 | 2 | 412 | 7.3 | 92 % | 13.3 |
| mux2i_1 | tt_027C_1v80 | 3 | 608 | 11.8 | 95 % | 17.7 |
| mux2i_1 | ss_125C_1v60 | 3 | 608 | 11.4 | 96 % | 18.1 |
| tg_1 | tt_027C_1v80 | 0 | 16 | 0.24 | 16 % | 0.70 |
| tg_1 | ss_125C_1v60 | 0 | 16 | 0.25 | 16 % | 0.43 |
| tgmaj_1 | tt_027C_1v80 | 3 | 622 | 8.0 | 92 % | 8.9 |
| tgmaj_1 | ss_125C_1v60 | 3 | 622 | 9.7 | 91 % | 9.9 |
| xnx2_1 | tt_027C_1v80 | 4 | 796 | 39.5 | 97 % | 35.6 |
| xnx2_1 | ss_125C_1v60 | 4 | 796 | 24.0 | 97 % | 33.6 |

(Job counts include the small extra session per cell with complementary inputs that measures
the complement pins' capacitance; tg_1's pass-gate test adds 0.2-0.3 s per corner.)

Totals for the 10 jobs: 123 s of ngspice on 1 thread (95 % of it simulation), **123.2 s wall
on 1 thread, 35.7 s on 8 threads: 3.45x**. The speed-up is bounded by the critical path (one
xnx2_1 session, 34-40 s) and by slower per-job times when 8 sessions share the machine
(17.7 s instead of 11.8 s for mux2i_1): there are only 10 jobs for 8 threads.

ngspice dominates: 90-97 % of every session with arcs is analysis, so the model-loading
optimization (combined-model includes, one session per cell and corner) leaves nothing
further to gain outside the simulator; the cost scales with the number of transient runs
(arcs x sensitizing states x 2 edges x 49 points).

## All nine corners (`make temps`)

Run not recorded: `make temps` on the five cells of that time and their C-only netlists, 8
threads; its commit and date are not on record (see "On the C-only extraction" above).

5 cells x 9 corners = 45 jobs (+ 9 complement-pin sessions per complement cell, 9 pass-gate
tests): **104-140 s wall on 8 threads** (696-882 s of ngspice summed, 93-96 % analysis),
build and extraction of all cells 1 s.

## CI (2 cores)

Run not recorded: `RAYON_NUM_THREADS=2 cargo test --release --test views_libs --
--test-threads=2` and the two other views test binaries of that time (now one module,
`views_libs::`, of the integration binary) on the five cells of that time and their C-only
netlists; their commit and date are not on record (see "On the C-only extraction" above).

The CI check (`tests/integration/views_libs.rs`) regenerates tt and ss_125C for every cell (a cell folder
without its committed LEF fails the views tests), then re-simulates one arc per cell. With the
five cells of that time: **51-59 s for the regeneration on 2 threads, 57 s for the three views
test binaries together** (`RAYON_NUM_THREADS=2`, `--test-threads=2`; one test binary now). The
interpolation checks cost about 1 s each.

Re-simulated arcs at the midpoint of index segment (3, 3) (slew 0.0807 ns, load 0.00583 pF),
tt, committed library against a fresh simulation: cplsum_1 CIN->S 0.17 %, mux2i_1 A0->Y
0.26 %, tgmaj_1 A->COUT 1.16 %, xnx2_1 A->X 0.14 % (limit 10 %); with that cell_rise table
halved each check fails at 50 %.
