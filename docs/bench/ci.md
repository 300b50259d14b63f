# CI cost per stage and per cell

What `.ci/run` (`make test`, scripts/test.sh) costs on two cores, stage by stage, and what one
more cell adds to it. scripts/test.sh prints each stage's wall time, each block flow's time, and
(since this document) each integration test's wall time on its result line (`<12.345 s>`, from
scripts/test-times.sh) with the tests' times summed per module, and the run's total.
The script rebuilds each test's start from libtest's fixed order (no unstable option, no
RUSTC_BOOTSTRAP in CI); checked once beside libtest's own `--report-time` on 19 tests (signoff_drc,
foundation, signoff_lvs; two threads on `taskset -c 2,3`), every time agreed within 8 ms.

## Sources

- **ci4**: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of main at
  b49a5fd, 2026-12-17 13:05-14:06 UTC, with the machine's other six cores busy. Stage times below.
- **itimes**: the integration binary of the same commit alone, `taskset -c 2,3`, two test threads,
  with libtest's per-test times, finished 13:56 UTC (other helpers' jobs on the other cores): 121
  tests in 2073.6 s wall. The tests' wall times add up to 4138.5 s, 2.00 times the wall time: both
  threads were busy throughout, so a test's share of the stage's wall time is its own time x 0.501.
- **ci3**: the same command at bb5e385 (103 integration tests), 11:00-11:48 UTC: 2852 s.

## Stages (ci4, 16 cells: 10 one row high, 6 double height, 3 of them full adders)

| stage | seconds | grows with |
|---|---:|---|
| set-up (Debian's Rust, the crates, the venv) | 230 | nothing |
| build | 563 | source size, not cells |
| unit and property tests (155) | 3 | nothing measurable |
| integration tests (121) | 2117 | cells, labs' grader cases, cell pairs (below) |
| build every cell, merge the Liberty files | 8 | cells (0.5 s each) |
| block flows (nine, two at a time, one core each) | 715 | full adders, row cells, double-height cells |
| **whole run** | **3636** | |

The set-up is the run's total less the stages. Block flows (flow's own time; together 1409 s, so
the stage's wall time is 0.507 of their sum): 4-bit chain of kit fa_1 274 s, of fa28_1 223 s, of
fa16_1 130 s, the damaged chains 253 s, allcells abutting 210 s (3 flows of 5 cells), allcells
73 s, its damaged LEF 80 s, abutting with the NPC band moved 83 s, domains (6 double-height
cells) 83 s. Since then the abutting groups share one block (one ORFS run and one sign-off,
docs/signoff.md): 184.5 s wall for the 3 flows, 100.7 s for the one block, pinned to two cores;
an added row cell now adds to that block (a new pair of rows every 4 cells), not a flow.

## Integration tests by module (itimes)

Each module's tests' wall times summed (two threads, so the stage's share is half of it):

| module | tests | seconds | scales with |
|---|---:|---:|---|
| views_libs | 11 | 1205.5 | every cell: the shared fixture characterizes each cell at the datasheet corners (640.0 s in the test that built it), one arc per cell re-simulated (538.9 s, part of it waiting on that fixture) |
| grade_quality | 1 | 990.6 | fixed: the references of tg_1, mux2i_1, lsup_1, graded a second time (since 4e97dc0 its measurement runs on grade_cases's reference grades instead: no grading of its own) |
| grade_cases | 2 | 947.2 | every grader case of every lab: 123 cases in 16 labs, 7.70 s a case, 59.2 s a lab |
| m3_lsup | 5 | 275.1 | fixed: lsup_1, lsdn_1 |
| signoff_abut | 3 | 274.2 | every ordered pair of cells and each cell beside the kit's edge profiles (every_cell_abuts: 241.4 s) |
| adders | 6 | 176.7 | fixed: the adder bench's CI subset (kit fa_1 53.8 s, fa28_1 44.6 s, fa16_1 22.8 s) and two damaged copies |
| signoff_drc | 6 | 66.1 | fixed (kit inv_1) |
| views_cold | 1 | 46.6 | the four pass-transistor cells (11.7 s each) |
| grade_cli | 2 | 43.1 | fixed |
| views_lef, views_mag, views_verilog, pin_exit, grade_labs | 12 | 32.7 | every cell (2.0 s a cell) |
| the 19 other modules | 72 | 80.8 | fixed |

## Cost of one more cell

Each figure is seconds of the whole run's wall time on two cores: a test's time x 0.501, a block
flow's time x 0.507; a test over every cell is divided by 16, a pair test by its growth from 16 x
16 to 17 x 17 pairs (33/256 of its time, an upper bound since the kit-profile part grows only by
1/16). The share of views_libs per cell is its module's time over 16 cells; double-height cells
are not separated from row cells there, nor in grade_cases (taken at the mean lab, 59.2 s).

| added | what it adds | seconds |
|---|---|---:|
| row cell | views_libs 37.7, its lab's grader cases 29.7, abutment 15.6, other views 1.0, allcells abutting (a fifth cell per 4 added: 210/3/4 s) 8.9, allcells and its damaged copy (their time over 10 cells, an upper bound) 7.8, cells 0.5 | **101** |
| double-height cell | the same integration tests 84.0, domains block (83/6 s, an upper bound) 7.0, cells 0.5 | **92** |
| full adder | a row cell 101, its 4-bit chain flow (mean of fa16_1's and fa28_1's, 176.5 s) 89.5, its line in the adder bench (mean of fa16_1 and fa28_1, 33.7 s) 16.9 | **208** |

A pass-transistor cell adds views_cold's 5.8 s as well.

## Targets (issue 24 item 5), measured at b49a5fd

| target | measured | |
|---|---:|---|
| whole `.ci/run` within 30 minutes (1800 s) on two cores | 3636 s (ci4) | (missed: CI run within 30 minutes on two cores) |
| at most 30 s of CI per added row cell | 101 s | (missed: CI per added row cell <= 30 s) |
| at most 90 s of CI per added full adder | 208 s | (missed: CI per added full adder <= 90 s) |

The three largest per-cell shares are views_libs (every cell characterized at every datasheet
corner), the grader cases of the cell's lab and the abutment pairs; issue 24 items 2-4 batch those
tool runs. Remeasure from the next full CI log: the per-test times are on the result lines and the
per-module sums after the test result.
