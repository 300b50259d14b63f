# gatelabs

Graded transistor-level layout labs for SKY130: reference standard cells drawn by our own
generator, symbolic skeletons that students complete, and a grader that signs off a
submission with Magic, KLayout, netgen and ngspice. The cells abut `sky130_fd_sc_hd`.

## Two commands

On a fresh machine (the EDA tools and `$PDK_ROOT` come with the machine image; this
installs the rest — Rust crates, a Python venv with KLayout, missing Debian packages —
then builds every cell from source and signs it off):

    make all

Run the tests (what CI runs through `.ci/run`):

    make test

`make test` prints each stage's wall time; from a fresh clone it took 485 s pinned to
two cores (integration tests 237 s, the OpenROAD block and its damaged copy about 50 s
each) and about 5 minutes on eight.

Other targets: `make cells` (views into `build/cells/<cell>/`), `make check` (sign-off),
`make bench` (router benchmarks: grid growth, cost knobs, every net order of the labs), `make block` (the OpenROAD block), `make temps` (Liberty for
every corner), `make adders` (the M2 adder bench: our adders beside the kit's, extracted, over
VDD and temperature; writes `docs/m2.md`, `docs/m2/sweep.csv` and plots).

## For course staff: the M1 labs

Five labs, each a reference cell in `cells/<lab>/` and a student skeleton plus lab sheet in
`labs/<lab>/`: `tg_1` (transmission gate), `mux2i_1` (TG 2:1 mux, inverted output),
`xnx2_1` (DCVSL XOR/XNOR), `cplsum_1` (CPL-style sum), `tgmaj_1` (TG carry).

    cargo build --release
    ./target/release/gatelabs grade --lab mux2i_1 student_dir/      # one submission
    ./target/release/gatelabs grade --lab mux2i_1 class/ --csv book.csv   # a folder, in parallel

M2 labs (adders, `docs/m2.md`): `xnx8_1` (XOR-XNOR module from A and B alone), `ha_1`
(half adder), `cplsum_1` redone as a true CPL sum with `nfet_01v8_lvt` pass devices, and
the full adders `fa16_1` (15-device DCVSL-CPL-TG hybrid), `fa28_1` (28-transistor mirror
adder) and `fa28_2` (the same at x2 drive).

A submission is a completed `<lab>.sym` + `<lab>.route`, or a `.mag`/`.gds` drawn in Magic
or KLayout. Checks: build, template, Magic DRC and the kit KLayout deck (between taps and
in an abutment array; a PNG with the markers on failure), extraction, netgen LVS against
the lab's CDL, and one ngspice session per cell on the extracted netlist at tt 27 C and
ss 125 C with every input vector (each checked output level reached from the opposite one, so a held charge cannot pass), compared with the lab's Verilog model run in iverilog.
`--json` for machines; exit status 0 only when every check passes. About 6 s per
submission (KLayout's deck is two thirds of it: docs/bench/grader.md).

## Layout of the repository

- `cells/<cell>/<cell>.<view>`: every view of a cell in one folder, like the kit's tree:
  `.sym` symbolic source, `.route` router script, `.cdl` hand-written netlist, `.v` Verilog
  model, `.lef` (generated, committed; a test checks it equals the regenerated one).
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
  files taken from elsewhere.
- `lib/`: Liberty per corner (`gatelabs__tt_027C_1v80.lib`, ...) from our own ngspice runs
  on the extracted netlists, with state-dependent arcs (`when`/`sdf_cond`) beside the worst-case
  default arcs and limits derived from max_transition (docs/liberty.md); `make temps`
  regenerates all nine corners.
- `blocks/allcells/`: every row cell placed and routed by OpenROAD (ORFS, sky130hd) among kit
  cells, then Magic/KLayout DRC, LVS and OpenSTA on the merged GDS (`make block`).
- `docs/`: measurements (`m1.md`, `m2.md` with `m2/`) and benchmark reports (`bench/`).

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
cells and each cell beside a kit cell of every distinct kit edge profile, in one layout
through both decks (docs/signoff.md). A double-height template (ground on both outer rails, high supply in the
middle, VDDL on met2, own SITE) is defined in `src/tech.rs` for the domain-crossing labs.
