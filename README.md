# gatelabs

Graded transistor-level layout labs for SKY130: reference standard cells drawn by our own
generator, symbolic skeletons that students complete, and a grader that signs off a
submission with Magic, KLayout, netgen and ngspice. The cells abut `sky130_fd_sc_hd`.

## Two commands

On a fresh machine (the EDA tools and `$PDK_ROOT` come with the machine image; this
installs the rest — Debian's Rust, the crates, a Python venv with KLayout, missing Debian
packages — then builds every cell from source and signs it off):

    make all

The project builds with Debian's `rustc-web` / `cargo-web` 1.96 (`scripts/toolchain.sh`
installs them when missing and links them into `build/toolchain/bin`, ahead of `PATH`), so
neither rustup nor anything under `$HOME` is needed: `HOME=$(mktemp -d) make all` works on a
fresh clone.

Run the tests (what CI runs through `.ci/run`, which sets `CI=true` itself):

    make test

It ends by printing `docs/unmet.md`, the one list of the goals the product falls short of and the
items of its specification still to be built, each with its measured value (a test fails when a
document states a shortfall the list lacks: `docs_unmet`). Each listed limit is the
specification's, cited by section, or the project's own from `docs/spec.toml`, which gives each
value with its reason (`docs_limits`); `docs/deliverables.toml` names for every item of the
specification the tests that show it or its rows of the list (`docs_deliverables`). No environment variable
narrows what the tests or benches cover: a test reads every `.rs` file of `tests/`, `benches/`,
`src/`, `examples/` and `crates/` and fails, naming file and line, on a read of any variable
but `PATH`, `PDK_ROOT`, `HOME`, `GATELABS_PYTHON` and cargo's `CARGO_*`
(`tests/integration/env_reads.rs`). Every folder under `cells/` must hold its committed `.sym`
and `.lef`, and every lab under `labs/` its grader cases in `tests/cases/<lab>/cases.toml`:
one that lacks them fails the suite.
Among the checks: every cell's netgen LVS against its schematic (its CDL), and copies of that CDL
with one device's W or L just past netgen's tolerance (must fail, naming device and property) and
just inside it (must match); a DRC or LVS report that cannot be read whole (missing, cut short,
garbled) stops sign-off, grading and the block flows with an infrastructure error, never a
verdict (docs/signoff.md).

`make test` prints each stage's wall time and each integration test's (docs/bench/ci.md: the
cost per stage and per added cell, and where the CPU goes). CI gives it 60 minutes on as few as
two cores. To keep within that, the integration tests are one binary (`tests/integration/`, one
module per topic; `cargo test --release --test integration grade_cases::` runs one) with
liberty-db's parser compiled once beside it (`crates/liberty-readback`), the grader cases of
every lab are graded as one batch whose kit-deck DRC is one KLayout run over every case's
placements merged side by side (`grade::grade_batch`, `signoff::merge`), the abutment screen
computes each pair of edge profiles once, characterization starts its costliest cells first, the
chains and the abutting groups each share one block, the faults planted in a block's routed
outputs are judged on copies of the finished run's files with no second ORFS run
(tests/faults/faults.toml, the one list of planted faults), and the block flows run two at a
time. The fastest
run so far, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of 2026-12-17
(commit 59a51df) with the machine's other cores nearly idle, passed in 2209 s (37 min): set-up
with Debian's Rust and the crates 189 s, build 302 s, unit tests 3 s (157), integration tests
1243 s (128, none ignored), cells 9 s, block flows 463 s (seven flows, two at a time, one core
each; the 4-bit chains block, 395 s, is the longest); `git status` was clean after it. The same
command on commit a74424c an hour later passed in 2825 s (47 min): the same work took 28 % more
CPU that hour (docs/bench/ci.md); on 4c12ba2 in 2556 s (43 min). With every cell's sign-off LVS
and the LVS edge copies, the tests of the tools' reports read whole, and the Liberty measured at
the output's last crossing and in every state of the other inputs, the same command on a fresh
clone of b4b478c (2026-12-18 01:26-02:15 UTC, the other cores nearly idle) passed in 2931 s
(49 min): set-up 291 s, build 425 s, unit tests 3 s (187), integration tests 1620 s (153, none
ignored), cells 6 s, block flows 586 s; `git status` was clean after it.
With the Liberty characterized on the R+C extraction, the level shifters at each VDDL and the
adder bench's input energy, the same command on a fresh clone of 136cdc0 (2026-12-18
06:04-06:51 UTC) passed in 2805 s (47 min): set-up 240 s, build 393 s, unit tests 2 s (202),
integration tests 1726 s (169, none ignored), cells 6 s, block flows 438 s (docs/bench/ci.md,
ci11). The 30-minute target (docs/spec.toml `ci_minutes`) is not met (docs/unmet.md)
(missed: CI run within 30 minutes on two cores).

Other targets: `make cells` (views into `build/cells/<cell>/`), `make check` (sign-off),
`make bench` (router benchmarks: grid growth, cost knobs, every net order of the labs), `make measure M=<name>` (one
measurement behind a report: `charz_corners`, `charz_every_cell`, `grading`, `model_devices`, `model_cells`; `make measure`
lists them), `make block` (the OpenROAD block), `make temps` (each cell's Liberty at
every corner), `make skeletons` (each lab's skeleton from its lab.toml and netlist), `make quality` (each lab's
reference figures for the quality score), `make crossing` (the level shifters' flip sweep tables of docs/m3.md), `make libs` (those merged per corner into `build/lib/`), `make adders` (the M2 adder bench: our adders beside the kit's, extracted, over
VDD and temperature; writes `docs/m2.md`, `docs/m2/sweep.csv` and plots), `make chains` (every
ripple-carry chain, 4 and 8 bits, each compared with its committed report), `make blocks-refresh` (the
committed block reports and the tables of `docs/m2_chains.md` rewritten from a fresh run; no other
target and no CI run writes them).

## Ripple-carry chains

`blocks/chains/chains.txt` lists full-adder cells (pins A B CIN SUM COUT) and widths, one line
per cell: `sky130_fd_sc_hd__fa_1 4 8` gives the chains `ripple4_fa_1` and `ripple8_fa_1`. Every chain
of one width is placed and routed side by side in one ORFS block (`ripple4_chains`, `ripple8_chains`),
each with its own ports (`fa_1_A0`, `fa28_1_COUT`, ...); the block is signed off once (Magic
drc(full), kit KLayout deck, netgen LVS) and timed by one OpenSTA session per corner (tt, ss); its flat
R and C extraction (Magic) is split into each chain's part, and each chain is simulated alone by
ngspice at tt 27 C / ss 125 C over the carry-propagate vector and 50 random vector pairs, every output
checked against the Verilog model (`docs/m2_chains.md`; per-chain numbers in
`blocks/chains/<chain>/report.txt`). Adding one
of our cells is one line, e.g. `fa16_1 4 8` (`buffer=sky130_fd_sc_hd__buf_1/2` adds a kit buffer on
the carry every 2 bits, for a carry that does not restore the level).

`make test` runs the 4-bit block (kit fa_1, our fa28_1 and fa16_1 side by side). The faults
planted to prove its checks (the kit chain routed with two sum outputs swapped, caught by its
simulation; fa28_1's SUM LEF pin moved, caught by the chain's own part of the block's LVS; a body
cut loose in an extracted netlist, caught by the body check) are tests in tests/faults/faults.toml,
run by tests/faults/run.py on copies. The 8-bit chains are in `make chains` only. Measured pinned to two
cores (`taskset -c 4,5`, `--nproc 2`, load 6-9 of 8 cores), the three 4-bit chains: one block each
(the flow before the chains shared one block) 387 s wall, 581 s CPU (ORFS 77 + 51 + 51 s); one block for all, 268 s wall, 459 s
CPU (one ORFS run of 81 s, one sign-off of 16 s, two OpenSTA sessions, the same 18 ngspice runs).
fa16_1 (TG carry, not restored) is listed as `fa16_1 4` and `fa16_1 8 buffer=sky130_fd_sc_hd__buf_1/4`: ripple4_fa16_1 passes unbuffered (in `make test`, a
chain of the one 4-bit block), but unbuffered at 8 bits the carry did not settle within three OpenSTA worst delays
(COUT `x` on the carry-propagate vector at tt and ss), because OpenSTA sums per-stage arcs while
eight transmission gates in series form one RC line: STA was 64 % under the simulated CIN->COUT
rise already at 4 bits (`docs/m2_chains.md`). One kit buffer after bit 3 restores the carry.

## For course staff: the M1 labs

Five labs, each a reference cell in `cells/<lab>/` and a student skeleton plus lab sheet in
`labs/<lab>/`: `tg_1` (transmission gate), `mux2i_1` (TG 2:1 mux, inverted output),
`xnx2_1` (DCVSL XOR/XNOR), `cplsum_1` (CPL-style sum), `tgmaj_1` (TG carry). What every lab
asks of the student (the device list, the strips, the router script), how each check and
the quality score are computed: `docs/labs.md`; tg_1 and mux2i_1 worked from device list
to graded cell: `docs/labs_worked.md`.

    cargo build --release
    ./target/release/gatelabs grade --lab mux2i_1 student_dir/      # one submission
    ./target/release/gatelabs grade --lab mux2i_1 class/ --csv book.csv   # a folder, in parallel

M2 labs (adders, `docs/m2.md`): `xnx8_1` (XOR-XNOR module from A and B alone), `ha_1`
(half adder), `cplsum_1` redone as a true CPL sum with `nfet_01v8_lvt` pass devices, and
the full adders `fa28_1` (28-transistor mirror
adder) and `fa28_2` (the same at x2 drive).

A submission is a completed `<lab>.sym` + `<lab>.route`, or a `.mag`/`.gds` drawn in Magic
or KLayout. Checks: build, template (with a screen of each side edge against every kit
cell: a band that would break abutment is named with its layer, side and y-range), Magic DRC
and the kit KLayout deck (between taps, and in an abutment array with itself and beside kit
cells of every kit edge profile; a PNG with the markers on failure), extraction, netgen LVS against
the lab's CDL, and one ngspice session per cell on the extracted netlist at tt 27 C and
ss 125 C with every input vector (each checked output level reached from the opposite one, so a held charge cannot pass), compared with the lab's Verilog model run in iverilog.
`--json` for machines; exit status 0 only when every check passes. No verdict depends on
time: a transient that takes many times its nominal count of time points is stopped at a
fixed count (`charz::session::TIME_POINTS_PER_STEP`) and fails, and a tool that cannot be
run (missing, or still running at the hang guard `tool::HANG_GUARD`), or whose report cannot
be read whole, stops grading with an infrastructure error naming it and gives no grade. About 6-10 s per
submission alone (KLayout's deck is over half of it: docs/bench/grader.md).

Beside pass/fail, a quality score rates the layout against the lab's reference
(`labs/<lab>/quality.toml`, written by `make quality` from grading `cells/<lab>`; the
grader cases regenerate it into build/ and compare): width in sites (1 at or below the
reference's, 0.25 less per extra site), the worst output edge's delay and the energy from
every source over the simulation's vectors at tt 27 C (1 at or below the reference's, else
reference / measured). It is scored only for a submission that passes every check (else 0,
"not run: <first failing check> failed") and changes neither pass/fail nor the total. The
gradebook has one column per check, the total, `passed`, the three quality columns and the
first failing check's reason (`src/grade/quality.rs`).

## The M3 labs: crossing supply domains

Six labs in the double-height frame (site `gatelabs_dbl`, 5.44 um; VDDL on met2): `lsup_1`
and `lsup_2` (DCVSL up-shifters from VDDL 1.0-1.8 V into VPWR 1.8 V), `lsiso_1` (the
up-shifter with an isolation clamp), `lsdn_1` (down-shifter), `isolo_1` / `isohi_1`
(isolation cells clamping to 0 / 1 while SLEEP is high). Shifter labs add a `contention` check: the output must flip both ways at ss/tt/ff,
-40/27/125 C and VDDL 1.0-1.8 V on the extracted R+C netlist (`gatelabs crossing
cells/lsup_1` runs the same sweep and prints flip times and static current). Measurements
and what is left: `docs/m3.md`.
`make domains` (`blocks/domains/`, in `make test`) places the M3 cells among kit cells with
OpenROAD on mixed unithd/double rows, a VDDL strap on met2 with its own pin, and signs off the
merged GDS; its VDDL domain runs at 1.2 V, and OpenSTA times it with the library of that VDDL.
The builder refuses a cell with a signal pin a block router cannot get out of
(`Layout::pin_exit`; `docs/m3.md`, "Placement in context").

## Seeds

Every random choice has a fixed seed, so every run makes the same choices:

- Router restarts (`src/route/negotiate.rs`, `restart_order`): restart `k` (1 to 5) shuffles
  the nets, sorted by name, by xorshift64 seeded with `0x9E3779B97F4A7C15 * (k + 1)`.
- Router property tests (`src/route/proptests.rs`, `src/route/near.rs`): proptest's ChaCha
  generator seeded with `PROPTEST_SEED` = `0x676174656c616273` (`src/route/testkit.rs`,
  `fixed_seed`), a fixed case count per test, no failure files written.
- Router benchmarks (`benches/common/rng.rs`, SplitMix64): the random grids of
  `benches/routers.rs` from seeds `0x5EED0130`, `0x5EED0131`, `0x5EED0132`; the sampled net
  orders of `benches/route_orders.rs` (labs of more than 8 nets) from `0x5EED0011`.
- Ripple-carry chains (`blocks/chains/flow.py`): the 50 random vector pairs from Python's
  `random.Random(14)`.
- ORFS: `OR_SEED = -1` (`blocks/common/blockflow.py`, written into every block's config:
  allcells, the chains, domains and their damaged copies). -1 is the value OpenROAD's
  `detailed_route` takes when ORFS passes no seed, so setting it changed no route.
  `improve_placement` runs with OpenROAD's fixed default seed (1); ORFS has no variable for it.

Everything else is exhaustive: the grader, the adder bench and characterization apply every
input vector (or every ordered pair) rather than a sample.

## Layout of the repository

- `cells/<cell>/<cell>.<view>`: every view of a cell in one folder, like the kit's tree:
  `.sym` symbolic source, `.route` router script, `.cdl` schematic (the reference netlist), `.v` Verilog
  model, `.lef` (generated, committed; a test checks it equals the regenerated one),
  `<cell>__<corner>.lib` (its Liberty at each of the nine corners, `make temps`) and, for a
  cell without plain logic, `<cell>__<corner>.passgate.json`.
  GDS and `.mag` are regenerated under `build/` and never committed. The layout name is
  `gatelabs__<cell>`, so Magic's view is `build/cells/<cell>/gatelabs__<cell>.mag`.
- `src/`: the Rust core — `tech` (layers, rules, templates: the one place for numbers),
  `symbolic` (source format), `layout` (geometry), `route` (negotiated-congestion, Lee maze and track routers),
  `routescript`, `write` (GDS, LEF, .mag), `signoff` (DRC/LVS/XOR runners), `models` (the one
  place every ngspice deck gets its SKY130 models from: docs/models.md), `charz`
  (characterization, Liberty), `grade`; `src/main.rs` is a thin CLI (`gatelabs --help`).
- `scripts/`: Magic Tcl, KLayout Python and shell the runners drive.
- `labs/<lab>/`: the student skeleton and the lab sheet.
- `tests/cases/`: project-written submissions (reference and damaged); `tests/fixtures/`:
  files taken from elsewhere; `tests/faults/`: the one list of planted faults (`faults.toml`:
  the faulty grader cases, the faults the integration tests plant, the block faults as diffs and
  scripts, each with the check that must catch it) and `run.py`, which plants a block fault in a
  copy and runs the ordinary flow on it (docs/signoff.md, "Planted faults"); `tests/support/`:
  the tests' own tools (the GDS edit that damages copies).
- Liberty: each cell's files in its folder (above), from our own ngspice runs on Magic's
  R+C extraction (the netlist the grader and the benches simulate), with state-dependent arcs
  (`when`/`sdf_cond`) beside the worst-case default arcs and limits derived at 98 % of
  max_transition (docs/liberty.md; the cost of characterization in docs/bench/charz.md). `make temps`
  regenerates all nine corners; `make temps CELLS=<cell>` rewrites only that cell's files.
  When a cell does not build or a job fails, it writes the rest and then exits non-zero with
  `characterize: INCOMPLETE: ...` (how many failed, which cell at which corner; the files it
  wrote are left as they are, a failed job's cell keeps no file at that corner).
  A level shifter (lsup_1, lsup_2, lsiso_1, lsdn_1) has one file per corner and VDDL instead,
  `<cell>__<corner>_vddl<volts>.lib` (VDDL 1.0-1.8 V in 0.2 V steps, never above the corner's
  VPWR). `make libs` merges them into one library per corner, `build/lib/gatelabs__<corner>.lib`
  (the cells of one supply), and one per corner and VDDL, `gatelabs__<corner>_vddl<volts>.lib`
  (every cell, the shifters at that VDDL), not committed, for OpenROAD, OpenSTA and the blocks.
- `blocks/allcells/`: every row cell placed and routed by OpenROAD (ORFS, sky130hd) among kit
  cells, then Magic/KLayout DRC, LVS and OpenSTA on the merged GDS (`make block`); the
  `abutted` variant (`blocks/allcells/run.sh abutted`) places our cells abutting each other
  directly, no fill between them, in groups of 5, each group in two rows of its own, all the
  groups in one block (docs/signoff.md).
  `blocks/chains/`: the ripple-carry chains (`make chains`); `blocks/common/`: the ORFS and
  sign-off steps both share.
- `docs/`: the `.sym` and `.route` grammar with worked examples (`format.md`), measurements (`m1.md`; `m2.md` with `m2/` from `make adders`, `m2_cells.md`,
  `m2_chains.md`; `m3.md`), models and Liberty notes, benchmark reports (`bench/`).

## The template

Height 2.72 um, site `unithd` 0.46 um, met1 rails 0.48 um with li1 strips under them,
signal pins on li1, `areaid.standardc` on every cell, tapless (use the kit's tap cells).
Devices are `nfet_01v8` and `pfet_01v8_hvt`, and `nfet_01v8_lvt` where a low-swing node
needs it (lvtn kept inside the cell). Gates sit on a 0.48 um pitch with a
diffusion-contact column between neighbours; gate contacts share one band between the
n and p strips (a split column, `/net` in the source, gives its n and p gates their own
contacts below and above that band). Every implant and marker layer that reaches a side edge (NPC, nsdm, psdm,
hvtp, nwell) is a full-width band at the heights most kit cells show there (NPC 0.975-1.345
um, whatever the height of a cell's gate contacts); other shapes on those layers, and lvtn,
stay back from the side edges (`tech::EDGE_LAYERS`). `gatelabs signoff` proves it: a screen
of every side edge of the 442 kit cells against each of ours, then every ordered pair of our
cells' edge classes (cells alike on every layer near both side edges) and each class beside a kit
cell of every distinct kit edge profile, in one layout through both decks, each marker laid on the
cell or pair it meets (docs/signoff.md). The double-height template of the domain-crossing labs (ground on both outer rails, high
supply in the middle, VDDL on met2, own SITE `gatelabs_dbl`) is in `src/tech.rs`; the
VDDL well island, its tap and the met2 drops are drawn by `src/domain.rs`.
