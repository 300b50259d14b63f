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

Other targets: `make cells` (views into `build/cells/<cell>/`), `make check` (sign-off),
`make bench` (router benchmark), `make block` (the OpenROAD block), `make temps` (Liberty for
every corner).

## Layout of the repository

- `cells/<cell>/<cell>.<view>`: every view of a cell in one folder, like the kit's tree:
  `.sym` symbolic source, `.route` router script, `.cdl` hand-written netlist, `.v` Verilog
  model, `.lef` (generated, committed; a test checks it equals the regenerated one).
  GDS and `.mag` are regenerated under `build/` and never committed. The layout name is
  `gatelabs__<cell>`, so Magic's view is `build/cells/<cell>/gatelabs__<cell>.mag`.
- `src/`: the Rust core — `tech` (layers, rules, templates: the one place for numbers),
  `symbolic` (source format), `layout` (geometry), `route` (Lee maze and track routers),
  `routescript`, `write` (GDS, LEF, .mag), `signoff` (DRC/LVS/XOR runners), `charz`
  (characterization, Liberty), `grade`; `src/main.rs` is a thin CLI (`gatelabs --help`).
- `scripts/`: Magic Tcl, KLayout Python and shell the runners drive.
- `labs/<lab>/`: the student skeleton and the lab sheet.
- `tests/cases/`: project-written submissions (reference and damaged); `tests/fixtures/`:
  files taken from elsewhere.
- `docs/`: measurements and benchmark reports.

## The template

Height 2.72 um, site `unithd` 0.46 um, met1 rails 0.48 um with li1 strips under them,
signal pins on li1, `areaid.standardc` on every cell, tapless (use the kit's tap cells).
Devices are `nfet_01v8` and `pfet_01v8_hvt`. Gates sit on a 0.48 um pitch with a
diffusion-contact column between neighbours; gate contacts share one band between the
n and p strips. A double-height template (ground on both outer rails, high supply in the
middle, VDDL on met2, own SITE) is defined in `src/tech.rs` for the domain-crossing labs.
