# Grader benchmark

Measured with `benches/measure/grading.rs`:

    cargo bench --bench measure -- grading

It grades the tg_1 reference alone, then a folder of 50 submissions made by cycling
through the cases of `tests/cases/tg_1/cases.toml` (30 at the run below), graded as one
batch (`grade_batch` in `src/grade/mod.rs`: every submission's checks before DRC side by
side, the kit's KLayout deck once over every submission's placements merged side by side
with Magic on each placement beside it, then the rest side by side). Times are wall-clock on
the shared 8-core machine (Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, ngspice 45, the
versions on PATH at the run below and named by the earlier runs); other jobs were running at
the same time, so the folder numbers are noisy.

## One submission (the tg_1 reference, every check runs)

Run: `RAYON_NUM_THREADS=2 taskset -c 4,5 cargo bench --bench measure -- grading`, commit
daaf210, 2026-12-18 13:43:13-13:44:59 UTC (the whole measurement, folder included), load
average 7-8.5 on 8 cores from other jobs.

| check | seconds |
|---|---:|
| build (parse, generate, route, write GDS) | 0.00 |
| template (gds21 read and flatten, kit edge screen) | 0.91 |
| drc_magic (incl. placing tap wrap + array) | 2.07 |
| drc_klayout (tap wrap and array run side by side) | 4.24 |
| extract (Magic: LVS, C and RC netlists) | 0.53 |
| lvs (netgen) | 0.03 |
| sim (one ngspice session: tt and ss, 2 vectors x 1 output each) | 0.33 |
| contention | 0.00 |
| **total** | **8.1** |

From start to grade the reference took 8.64 s. Run again apart after the grade: the kit edge
screen 0.87 s, placing the cell for drc_magic (tap wrap + array beside 22 kit cells) 0.57 s.

Lab setup (load `lab.toml`, run the Verilog model under iverilog) is done once per
lab, not per submission: 0.02 s.

## A folder of 50

Run: the same `RAYON_NUM_THREADS=2 taskset -c 4,5 cargo bench --bench measure -- grading`,
commit daaf210, 2026-12-18 13:43:13-13:44:59 UTC.

| run | rayon threads | wall | per submission | median / max time of one submission |
|---|---:|---:|---:|---:|
| batch (30 cases cycled) | 2 | 92.4 s | 1.85 s | 68.65 s / 88.65 s |

A submission's time runs from its start in the batch's first stage to its grade, the wait for
the batch's merged DRC runs included, so the median and max say when grades come out, not
what one submission costs. Each check's time summed over the 50 submissions:

| check | total s |
|---|---:|
| build | 3.2 |
| template | 18.2 |
| drc_magic | 13.3 |
| drc_klayout | 15.8 |
| extract | 11.6 |
| lvs | 0.7 |
| sim | 6.0 |
| contention | 0.0 |
| all checks | 68.8 |

The batch's merged DRC runs are not in these sums: `drc_together` (src/grade/mod.rs) runs them
before the submissions' own checks, which read their reports.

### Before batch grading (runs 1-4)

Run not recorded: `cargo test --release --test grade_bench -- --ignored --nocapture` (the
ignored test `tests/grade_bench.rs` of that time, now `benches/measure/grading.rs`), every
submission running its own decks, the folder cycling through the nine tg_1 cases of that time
(reference as .sym, reference as .mag, .mag with tight implants, bad syntax, wrong top cell as
.sym and as .mag, met1 sliver, removed contact, skeleton: about a third of them stopped at
`build`, the rest ran every tool); first written here in commit 45739c9; the commits the runs
were made on and their dates are not on record.

| run | rayon threads | wall | per submission | median / max time of one submission |
|---|---:|---:|---:|---:|
| 1 | 8 | 134.8 s | 2.7 s | 28.6 s / 53.8 s |
| 2 (load average 7.9 from other jobs at start) | 8 | 216.7 s | 4.3 s | 39.6 s / 75.0 s |
| 3 | 4 | (not captured; whole test 165.2 s incl. staging and the lone reference) | | |
| 4 | 4 | 182.9 s | 3.7 s | 16.8 s / 32.4 s |

Where the time goes (each check's wall time summed over the 50 submissions; under
contention every tool run stretches, so compare shares rather than seconds):

| check | run 1 (8 threads) total s | share | run 3 (4 threads) total s | share |
|---|---:|---:|---:|---:|
| build | 13.8 | 1.4 % | 10.3 | 1.7 % |
| template | 0.0 | 0 % | 0.0 | 0 % |
| drc_magic | 295.1 | 29.3 % | 131.7 | 21.9 % |
| drc_klayout | 657.7 | 65.2 % | 427.0 | 70.9 % |
| extract | 27.3 | 2.7 % | 22.5 | 3.7 % |
| lvs | 1.6 | 0.2 % | 1.0 | 0.2 % |
| sim | 12.8 | 1.3 % | 9.8 | 1.6 % |
| all checks | 1008.4 | | 602.3 | |

## Reading

Run not recorded: the bullets read runs 1-4 above (before batch grading) and a lone run of the
kit deck named in the first; none of them is on record with its commit and date.

- DRC is 90-95 % of grading time, and most of it is the kit KLayout deck. Its cost is
  fixed overhead, not geometry: the deck run alone on the reference's flattened placements
  took 3.84 s for the tap wrap (3 cells) and 3.99 s for the abutment array (about 20
  cells) (run not recorded: neither its command nor its date). Each submission pays it twice, plus a Python flatten per run. Magic drc(full)
  takes ~1.2 s a run (its two runs go side by side), about 1 s of it rule loading
  according to the shared toolchain notes.
- The simulation is cheap because ngspice loads the fast model files once per corner
  inside one session and runs one transient per corner that steps through every vector.
- 8 threads beat 4 on wall time for the folder on a quiet machine (2.7 s vs 3.7 s per
  submission; 4.3 s with 8 threads while other jobs loaded the machine)
  even though each KLayout run already asks for 4 threads (`thr=4`), presumably because
  the fixed per-run overhead is mostly single-threaded.
- The largest possible saving is outside the grader: one KLayout run over a GDS holding
  both placements (or many submissions' placements side by side) would pay the rule
  loading once instead of twice per submission (a folder is graded so now: `grade_batch`
  in src/grade/mod.rs, as in the batch run above).

## Abutment checks added: before and after

`template` now runs the kit edge screen on the submission, and the abutment array of both DRC
checks also places it beside the 22 kit cells covering every kit edge profile (still two
deck runs per check).

Run not recorded: `RAYON_NUM_THREADS=4 cargo test --release --test grade_bench -- --ignored
--nocapture` (the same measurement, then an ignored test, now `benches/measure`), the before
build at 588ff3d and the after build one after the other in one session; the after build's
commit and the date are not on record; first written here in commit ea2fd92.

Measured on the shared machine (load average 19-24 from other jobs, so absolute seconds are
high), each submission running its own decks:

| | before | after | after / before |
|---|---:|---:|---:|
| tg_1 reference alone | 7.68 s | 10.45 s | 1.36 |
| of it: template (edge screen) | 0.00 s | 1.00 s (screen 0.93 s) | |
| of it: drc_magic (incl. placing) | 1.52 s | 2.22 s | 1.46 |
| of it: drc_klayout | 5.57 s | 6.54 s | 1.17 |
| placing tap wrap + array | 0.68 s | 0.38 s (array beside 22 kit cells) | |
| folder of 50, 4 threads, wall per submission | 4.00 s | 5.60 s | 1.40 |
| folder of 50, checks summed | 770.7 s | 1153.8 s | 1.50 |
| of the folder: template | 0.0 s | 90.6 s | |
| of the folder: drc_magic | 190.9 s | 269.6 s | 1.41 |
| of the folder: drc_klayout | 526.8 s | 723.7 s | 1.37 |

Run not recorded: `taskset -c 0,1 cargo test --release --test grade_cases` (its tests are now
`cargo test --release --test integration grade_cases::`) before and after the abutment
checks; first written here in commit cd0eebd; their commits and dates are not on record.

The grader's cases pinned to two cores, back to back
at load average 13: 141 s before, 158 s after (1.12; after also grades one more case,
mux2i_1/npc_old_band). An earlier pair 15 minutes apart at load 15-20 gave 200 s and 339 s:
on this shared machine only back-to-back pairs compare.

The screen reads the kit GDS and cuts the edge windows of all 442 kit cells on every call;
caching them per grader run is the obvious next saving (about 0.9 s of the 1.0 s)
(run not recorded: the after build's run above).
