# Characterization cost (gatelabs characterize / views tests)

Measured on the 8-core build machine (shared with other jobs while measuring, so single
numbers move by 10-30 %), ngspice 45, 7x7 production tables, extracted netlists with parasitic
C (Magic `ext2spice cthresh 0`), one ngspice session per cell and corner.

How to reproduce:

```
cargo bench --bench measure -- charz_every_cell   # tt + ss on 1 thread, then on all
make temps                                         # all 9 corners, all cells
RAYON_NUM_THREADS=2 cargo test --release --test integration views_libs:: -- --test-threads=2   # the CI check on 2 threads
```

## Per cell and corner (tt_027C_1v80 and ss_125C_1v60)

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

5 cells x 9 corners = 45 jobs (+ 9 complement-pin sessions per complement cell, 9 pass-gate
tests): **104-140 s wall on 8 threads** (696-882 s of ngspice summed, 93-96 % analysis),
build and extraction of all cells 1 s.

## CI (2 cores)

The CI check (`tests/integration/views_libs.rs`) regenerates tt and ss_125C for every cell (a cell folder
without its committed LEF fails the views tests), then re-simulates one arc per cell. With the
five cells of that time: **51-59 s for the regeneration on 2 threads, 57 s for the three views
test binaries together** (`RAYON_NUM_THREADS=2`, `--test-threads=2`; one test binary now). The
interpolation checks cost about 1 s each.

Re-simulated arcs at the midpoint of index segment (3, 3) (slew 0.0807 ns, load 0.00583 pF),
tt, committed library against a fresh simulation: cplsum_1 CIN->S 0.17 %, mux2i_1 A0->Y
0.26 %, tgmaj_1 A->COUT 1.16 %, xnx2_1 A->X 0.14 % (limit 10 %); with that cell_rise table
halved each check fails at 50 %.
