# SPICE models: which set, and why

Every ngspice run in the project (characterizer, pass-gate tests, grader, benches) loads its
device models through one function, `gatelabs::models::spice_models(&corner)` in
`src/models.rs`, and writes `gatelabs::models::SPICEINIT` as `.spiceinit` beside its deck
(`gatelabs::models::write_spiceinit(dir)`). Nothing else in the project names a model file.
A new bench uses it like this:

```rust
let mut deck = gatelabs::models::spice_models(&corner);   // first lines of the deck
deck += ".include \"my_netlist.spice\"\n...";
gatelabs::models::write_spiceinit(&run_dir)?;
```

## The choice: `libs.tech/combined` (continuous models)

The kit ships two model sets for ngspice:

Runs: the load times are ngspice's wall time of the probe deck (`tests/integration/model_probe.rs`:
the kit inv_1 and five devices; on the fast lines below the whole run takes 0.24-0.35 s) with the
whole corner wrapper, the combined one from `cargo test --release --test integration models::fast
-- --nocapture` (tt and ss -40 C) and the `libs.tech/ngspice` one from `cargo bench --bench measure
-- model_devices` (tt, ss -40 C, ff 125 C), both at daaf210, 2026-12-18 13:38-13:41 UTC, `taskset
-c 6,7`, the machine's load 10-12 on 8 cores.

| | `libs.tech/combined/sky130.lib.spice` | `libs.tech/ngspice/sky130.lib.spice` |
|---|---|---|
| FET models | `continuous/models_fet.spice`: models re-fitted so parameters are continuous in W and L (`nshort_model.*` bins per device, `delvto` expressions, default `nrd = nrs = 0.14/w`) | `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__<dev>__<corner>.pm3.spice`: the original SkyWater BSIM4 models, binned ("micro-binned": accurate at the characterized W/L) |
| Corner wrapper | `parameters_fet_<corner>.spice` + models | `corners/<corner>.spice` including a file per device |
| Load time (whole wrapper) | 4.47 s at tt, 4.38 s at ss -40 C | 19.4 s at tt, 16.5 s at ss -40 C, 17.3 s at ff 125 C |

We use **combined**. Reasons, each checked here:

1. It is what the kit points ngspice users to: the kit's own ngspice front end,
   `libs.tech/xschem/xschemrc`, sets `SKYWATER_MODELS ${PDK_ROOT}/${PDK}/libs.tech/combined`
   and leaves the `libs.tech/ngspice` line commented out; `libs.tech/combined/README` says
   these models "replace the models from the original skywater-pdk repository".
2. Our devices are not all at characterized sizes (e.g. nfet w = 0.60 um, pfet_hvt
   w = 0.64 um in mux2i_1), which is where micro-binned models are weakest and continuous
   models are meant to be used.
3. The project already used it, so the libraries and grader limits stay as they were.

## Not the same models, and not a setting

Run: `cargo bench --bench measure -- model_devices` at daaf210, 2026-12-18 13:38:55-13:40:05 UTC
(`taskset -c 6,7`, 69.6 s wall with the bench's build, load 11-12 on 8 cores): the currents below are
the table's under "Measured comparison".

They differ in two ways, both in the model text, not in an ngspice option:

- **Different model cards.** At w = 1 um, l = 0.15 um the continuous nfet equals the
  micro-binned one exactly once its default source/drain resistance is removed
  (0.50099 mA both, tt), but at other sizes the fits differ (w = 0.65: 0.31192 vs 0.33461 mA).
- **Source/drain series resistance.** The continuous subckt defaults `nrd = nrs = 0.14/w`
  squares, which Magic's extraction does not override; the micro-binned subckt defaults 0.
  That alone lowers the continuous saturation current by 4.7-7.1 % (column "nrd=nrs=0"; 5.1-7.1 %
  at tt and ss -40 C).

Both sets' ngspice options are the same (`.option scale=1.0u`, the kit's `spinit`).

## Measured comparison

Run: `cargo bench --bench measure -- model_devices` at daaf210, 2026-12-18 13:38:55-13:40:05 UTC
(`taskset -c 6,7`, load 11-12 on 8 cores): the table below; it gave every entry of the table as
committed before it.

Single devices (|Vgs| = |Vds| = VDD, l = 0.15 um, drain current in A) and the kit's
`sky130_fd_sc_hd__inv_1` (its own netlist, 0.1 ns input slew, 10 fF, delays and 20-80 %
transitions in s). Columns: continuous (our lines), continuous with `nrd=0 nrs=0` on the
device, micro-binned, and the ratio micro-binned / continuous. Run:
`cargo bench --bench measure -- model_devices`.

| Corner | Quantity | continuous | continuous, nrd=nrs=0 | micro-binned | micro-binned / continuous |
|---|---|---|---|---|---|
| tt_027C_1v80 | inv_1 delay_fall | 7.5429e-11 | - | 6.9720e-11 | 0.924 |
| tt_027C_1v80 | inv_1 delay_rise | 1.2977e-10 | - | 1.2249e-10 | 0.944 |
| tt_027C_1v80 | inv_1 transition_fall | 5.3373e-11 | - | 4.9396e-11 | 0.926 |
| tt_027C_1v80 | inv_1 transition_rise | 1.1084e-10 | - | 9.8027e-11 | 0.884 |
| tt_027C_1v80 | nfet w=0.60 | 2.6862e-4 | 2.8393e-4 | 2.9618e-4 | 1.103 |
| tt_027C_1v80 | nfet w=0.65 | 2.9528e-4 | 3.1192e-4 | 3.3461e-4 | 1.133 |
| tt_027C_1v80 | nfet w=1.00 | 4.7552e-4 | 5.0099e-4 | 5.0099e-4 | 1.054 |
| tt_027C_1v80 | pfet_hvt w=0.64 | 8.5412e-5 | 9.1980e-5 | 9.6614e-5 | 1.131 |
| tt_027C_1v80 | pfet_hvt w=1.00 | 1.3408e-4 | 1.4343e-4 | 1.4868e-4 | 1.109 |
| ss_n40C_1v60 | inv_1 delay_fall | 9.3447e-11 | - | 9.7579e-11 | 1.044 |
| ss_n40C_1v60 | inv_1 delay_rise | 2.1847e-10 | - | 2.3950e-10 | 1.096 |
| ss_n40C_1v60 | inv_1 transition_fall | 5.8377e-11 | - | 5.6474e-11 | 0.967 |
| ss_n40C_1v60 | inv_1 transition_rise | 2.0090e-10 | - | 2.2474e-10 | 1.119 |
| ss_n40C_1v60 | nfet w=0.60 | 1.8928e-4 | 1.9999e-4 | 1.8785e-4 | 0.992 |
| ss_n40C_1v60 | nfet w=0.65 | 2.0930e-4 | 2.2104e-4 | 2.1273e-4 | 1.016 |
| ss_n40C_1v60 | nfet w=1.00 | 3.4248e-4 | 3.6092e-4 | 3.5093e-4 | 1.025 |
| ss_n40C_1v60 | pfet_hvt w=0.64 | 3.6371e-5 | 3.8545e-5 | 3.7335e-5 | 1.027 |
| ss_n40C_1v60 | pfet_hvt w=1.00 | 6.1990e-5 | 6.5779e-5 | 5.5022e-5 | 0.888 |
| ff_125C_1v95 | inv_1 delay_fall | 6.2602e-11 | - | 5.1207e-11 | 0.818 |
| ff_125C_1v95 | inv_1 delay_rise | 1.0611e-10 | - | 8.3663e-11 | 0.788 |
| ff_125C_1v95 | inv_1 transition_fall | 5.4303e-11 | - | 5.1816e-11 | 0.954 |
| ff_125C_1v95 | inv_1 transition_rise | 1.0116e-10 | - | 7.1048e-11 | 0.702 |
| ff_125C_1v95 | nfet w=0.60 | 3.3395e-4 | 3.5300e-4 | 3.6523e-4 | 1.094 |
| ff_125C_1v95 | nfet w=0.65 | 3.6377e-4 | 3.8421e-4 | 4.1115e-4 | 1.130 |
| ff_125C_1v95 | nfet w=1.00 | 5.7082e-4 | 6.0019e-4 | 5.8267e-4 | 1.021 |
| ff_125C_1v95 | pfet_hvt w=0.64 | 1.2686e-4 | 1.3631e-4 | 1.6214e-4 | 1.278 |
| ff_125C_1v95 | pfet_hvt w=1.00 | 1.6038e-4 | 1.6827e-4 | 2.5840e-4 | 1.611 |

## Measured comparison on our cells

Run not recorded: `cargo test --release --test models measure_our_cells -- --ignored --nocapture`
(the measurement now `cargo bench --bench measure -- model_cells`) on the four cells of that time
and their parasitic-C netlists; the figures came into this document with its first version
(a3ac433), and the commit the run was made at and its date are not on record. Not rerun here:
the measurement now runs every cell of the library, each level shifter at every VDDL, on the R+C
netlists, so a rerun would not give this table's rows.

Every arc simulation of our cells' characterization (7x7 grid, every sensitizing state and
edge; extracted netlists with parasitic C), same deck with only the model lines swapped;
ratio micro-binned / continuous, median and (min-max). The extremes come from the fastest
slews at the smallest loads, where delays are a few ps and the ratio of two small numbers
swings. Run: `cargo bench --bench measure -- model_cells` (about 7 minutes).

| Cell | Corner | delay ratio | transition ratio | simulations |
|---|---|---|---|---|
| cplsum_1 | tt_027C_1v80 | 0.910 (0.449-0.993) | 0.895 (0.866-1.044) | 392 |
| cplsum_1 | ss_n40C_1v60 | 1.035 (0.970-1.235) | 0.965 (0.575-1.028) | 392 |
| cplsum_1 | ff_125C_1v95 | 0.823 (0.165-3.338) | 0.850 (0.789-1.009) | 392 |
| mux2i_1 | tt_027C_1v80 | 0.912 (0.163-0.992) | 0.894 (0.868-1.040) | 588 |
| mux2i_1 | ss_n40C_1v60 | 1.030 (0.970-1.257) | 0.958 (0.495-1.029) | 588 |
| mux2i_1 | ff_125C_1v95 | 0.834 (0.058-40.835) | 0.868 (0.799-0.989) | 588 |
| tgmaj_1 | tt_027C_1v80 | 0.900 (0.310-1.012) | 0.917 (0.861-1.002) | 588 |
| tgmaj_1 | ss_n40C_1v60 | 1.058 (0.987-1.336) | 0.990 (0.911-1.022) | 588 |
| tgmaj_1 | ff_125C_1v95 | 0.773 (0.060-3.066) | 0.895 (0.775-1.086) | 588 |
| xnx2_1 | tt_027C_1v80 | 0.910 (0.874-1.044) | 0.876 (0.843-0.989) | 784 |
| xnx2_1 | ss_n40C_1v60 | 1.092 (0.999-1.322) | 1.005 (0.957-1.639) | 784 |
| xnx2_1 | ff_125C_1v95 | 0.819 (0.768-1.069) | 0.791 (0.733-0.997) | 784 |

So with `libs.tech/ngspice` our cells are about 9-10 % *faster* at tt (median delay ratio
0.90-0.91, transition 0.88-0.92), 3-9 % slower at ss -40 C and 17-23 % faster at ff 125 C.
This comparison was made to check a reported opposite sign at tt (7-11 % more delay with
`libs.tech/ngspice`, a figure not measured here); these runs, with only the model lines swapped
in our own decks, do not reproduce that sign.

## Fast loading, same results

Run: `cargo test --release --test integration models::fast -- --nocapture` at daaf210, 2026-12-18
13:40:54-13:41:05 UTC (`taskset -c 6,7`, 10.1 s wall, load 10-11 on 8 cores); the micro-binned
lines against the `libs.tech/ngspice` wrapper from `cargo bench --bench measure -- model_devices`
at daaf210, 2026-12-18 13:38:55-13:40:05 UTC.

The kit's `.lib` wrappers load every device of the process. `spice_models` includes only
what `nfet_01v8` and `pfet_01v8_hvt` need (parameters for the corner's process, the
nominal resistor/capacitor parameters, `models_global.spice`, `models_fet.spice`): about
0.24-0.35 s instead of 4.4-4.5 s for the combined wrapper, with identical results.
`tests/integration/models.rs` checks this in CI at tt 27 C and ss -40 C (largest difference 0 on nine
measured values), and checks that the micro-binned set is told apart (11.9-13.3 %). The
equivalent fast lines for the micro-binned set (`model_lines(ModelSet::MicroBinned, ..)`,
the two `.pm3.spice` files plus their mismatch parameters and `.option scale=1.0u`) equal
the `libs.tech/ngspice` wrapper exactly at all three corners above; they exist only for
this comparison.
