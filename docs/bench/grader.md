# Grader benchmark

Measured with `benches/measure/grading.rs`:

    cargo bench --bench measure -- grading

It grades the tg_1 reference alone, then a folder of 50 submissions made by cycling
through the nine tg_1 cases of `tests/cases/tg_1/cases.toml` (reference as .sym,
reference as .mag, .mag with tight implants, bad syntax, wrong top cell as .sym and as
.mag, met1 sliver, removed contact, skeleton): about a third of them stop at `build`,
the rest run every tool. Times are wall-clock on the shared 8-core machine
(Magic 8.3.629, KLayout 0.30.8, netgen 1.5.321, ngspice 45); other jobs were
running at the same time, so the folder numbers are noisy.

## One submission (the tg_1 reference, every check runs)

| check | seconds |
|---|---:|
| build (parse, generate, route, write GDS) | 0.00 |
| template (gds21 read and flatten) | 0.00 |
| drc_magic (incl. 0.44 s placing tap wrap + array) | 1.65 |
| drc_klayout (tap wrap and array run side by side) | 4.49 |
| extract (Magic: LVS, C and RC netlists) | 0.48 |
| lvs (netgen) | 0.03 |
| sim (one ngspice session: tt and ss, 2 vectors x 1 output each) | 0.25 |
| **total** | **6.9** |

Lab setup (load `lab.toml`, run the Verilog model under iverilog) is done once per
lab, not per submission: 0.01-0.04 s.

## A folder of 50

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
  loading once instead of twice per submission.

## Abutment checks added: before and after

`template` now runs the kit edge screen on the submission, and the abutment array of both DRC
checks also places it beside the 22 kit cells covering every kit edge profile (still two
deck runs per check). Measured with the same measurement (then an ignored test, now `benches/measure`), `RAYON_NUM_THREADS=4`, the
before build (main at 588ff3d) and the after build run one after the other in one session
on the shared machine (load average 19-24 from other jobs, so absolute seconds are high):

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

`cargo test --release --test integration grade_cases::` pinned to two cores (`taskset -c 0,1`), back to back
at load average 13: 141 s before, 158 s after (1.12; after also grades one more case,
mux2i_1/npc_old_band). An earlier pair 15 minutes apart at load 15-20 gave 200 s and 339 s:
on this shared machine only back-to-back pairs compare.

The screen reads the kit GDS and cuts the edge windows of all 442 kit cells on every call;
caching them per grader run is the obvious next saving (about 0.9 s of the 1.0 s).
