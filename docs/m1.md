# M1 cells beside the kit

The four M1 cells (mux2i_1, xnx2_1, cplsum_1, tgmaj_1) and the nearest kit cells were all measured
with our characterizer (`src/charz`), on the same bench and at the same corner. To reproduce:
`cargo run --release --example m1_bench` (`examples/m1_bench.rs`; it writes into `build/m1_bench/`).

## Bench

Values: examples/m1_bench.rs (`SLEW_NS`, `LOAD_PF`, the corner, the cells and their complement
pins); 1/2 C V^2 is of that load at 1.80 V.

- **Corner**: tt, 27 C, 1.80 V (`tt_027C_1v80`).
- **Bench point**: input slew 0.122 ns (20-80 %) and output load 9.52 fF. This is the middle of the
  x1 7x7 grid, the same point the datasheets use. Each value is read from the cell's NLDM table by
  bilinear interpolation, so cells whose grids differ (the grid's load axis scales with drive) are read
  at the same point.
- **Worst delay**: the largest `cell_rise` or `cell_fall` (50 % to 50 %) over every input->output arc
  of the cell. Our characterizer already takes the worst side-input state for each arc. The arc and
  output edge that set the worst delay are named in the table.
- **Energy**: the characterizer integrates the VPWR current over each arc simulation and multiplies by
  VDD. Liberty `rise_power`/`fall_power` (the internal energy) is that energy minus 1/2 C V^2 of the
  load. This is the kit's convention, and it subtracts 1/2 C V^2 on both edges.
  - "Internal mean / max" is the mean and the maximum over all arcs and both output edges.
  - "VPWR energy per transition" is internal mean + 1/2 C V^2 (0.0154 pJ here): the average energy
    VPWR supplies per output transition at this load.
  - Input drivers are ideal sources, and their energy is not counted for any cell. HN is driven as an
    ideal complement of H, as in the Liberty runs.
- **Sources**:
  - *post-layout*: each cell's committed `cells/<cell>/<cell>__tt_027C_1v80.lib`, characterized on the Magic
    extraction. The files the table below read (at 15349f5) were characterized on the netlist with
    diffusion areas/perimeters and parasitic C, but no R; the files committed now are characterized
    on the R+C extraction (docs/liberty.md).
  - *schematic*: the cell's reference netlist, its `.cdl` (transistors only).
  - *kit spice*: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`.

## Table

Run not recorded: `cargo run --release --example m1_bench` at 15349f5, which committed this table
with the cells as they were then (cplsum_1 has since been redrawn: docs/m2_cells.md); its date is
not on record. The kit Liberty's delays in the paragraph under the table were read at the same
point; how is not on record. A rerun at daaf210 (2026-12-18 13:45-13:46 UTC, cores 4,5) stopped
after 7 of its 8 characterization jobs: the schematic of tgmaj_1 did not simulate (ngspice
"timestep too small" at the source driving HN, arc CIN->COUT), so it printed no table and the
rows below were not refreshed (missed: the M1 bench reruns).

Bench point: input slew 0.122474 ns, load 0.00952061 pF, tt_027C_1v80.

| cell | source | area (um^2) | devices | worst delay (ns), arc | internal energy mean / max (pJ) | VPWR energy per transition (pJ) |
|---|---|---|---|---|---|---|
| mux2i_1 | post-layout (cells/) | 10.01 | 8 | 0.286, S->Y rise | 0.0065 / 0.0370 | 0.0219 |
| mux2i_1 | schematic (CDL) | 10.01 | 8 | 0.233, S->Y rise | 0.0036 / 0.0289 | 0.0190 |
| kit mux2i_1 | kit spice | 10.01 | 10 | 0.252, S->Y rise | 0.0085 / 0.0333 | 0.0239 |
| xnx2_1 | post-layout (cells/) | 17.52 | 14 | 0.457, A->XN rise | 0.0569 / 0.0735 | 0.0723 |
| xnx2_1 | schematic (CDL) | 17.52 | 14 | 0.335, A->XN rise | 0.0340 / 0.0519 | 0.0494 |
| kit xor2_1 | kit spice | 8.76 | 10 | 0.252, A->X rise | 0.0134 / 0.0292 | 0.0289 |
| kit xnor2_1 | kit spice | 8.76 | 10 | 0.251, A->Y rise | 0.0127 / 0.0269 | 0.0282 |
| cplsum_1 | post-layout (cells/) | 8.76 | 8 | 0.270, H->S fall | 0.0140 / 0.0285 | 0.0294 |
| cplsum_1 | schematic (CDL) | 8.76 | 8 | 0.200, H->S fall | 0.0077 / 0.0218 | 0.0231 |
| kit xor2_1 | kit spice | 8.76 | 10 | 0.252, A->X rise | 0.0134 / 0.0292 | 0.0289 |
| tgmaj_1 | post-layout (cells/) | 6.26 | 4 | 0.129, H->COUT rise | -0.0154 / -0.0119 | 0.0000 |
| tgmaj_1 | schematic (CDL) | 6.26 | 4 | 0.123, H->COUT rise | -0.0154 / -0.0139 | 0.0000 |
| kit maj3_1 | kit spice | 10.01 | 14 | 0.331, C->X fall | 0.0090 / 0.0207 | 0.0245 |

Sites: mux2i_1 8, xnx2_1 14 (the same as xor2_1 + xnor2_1: 17.52 um^2 and 20 devices together),
cplsum_1 7 (the same as xor2_1), tgmaj_1 5 (maj3_1 is 8).

For reference, the kit's own Liberty (`sky130_fd_sc_hd__tt_025C_1v80.lib`, at 25 C) at the same point
gives these worst delays: xor2_1 0.265 ns, xnor2_1 0.277, mux2i_1 0.291 and maj3_1 0.416. Our
bench on the kit's transistor netlist gives 0.252, 0.251, 0.252 and 0.331.

## How fair the comparison is

Run not recorded: the figures of this section are those of the table above and of the kit
Liberty's delays beside it (`m1_bench` at 15349f5, its date not on record).

- **Kit rows are pre-layout; our post-layout rows are not.** The kit's spice netlist contains only
  transistors. It has no `ad/as/pd/ps`, so the device models see no source/drain junction capacitance,
  and it has no wiring C or R. The kit's own Liberty (characterized by SkyWater, presumably with
  layout parasitics) is 5-26 % slower than our bench on that netlist.
  - The fair pairs are therefore *schematic vs kit spice*, which both lack parasitics, and *our
    post-layout vs the kit's own Liberty*, which both include layout, with different flows.
  - Post-layout adds 5-36 % delay to our cells. It adds most to xnx2_1, whose long diffusion run and
    cross-coupled nodes carry the most capacitance.
- **cplsum_1 vs xor2_1**: schematic 0.200 ns vs 0.252 ns. cplsum_1 is 8 devices against 10, with
  similar VPWR energy.
  - cplsum_1 needs HN = !H from outside. In the hybrid adder that is free, because xnx2_1 makes both
    rails.
  - In the cplsum_1 rows, the input driver charges part of the load through the H-gated
    transmission gate, and that energy is not counted.
- **tgmaj_1 vs maj3_1**: different functions. tgmaj_1 selects (COUT = H ? CIN : A) and needs H/HN
  from xnx2_1; maj3_1 computes the majority from A, B and C alone.
  - tgmaj_1 is not restoring: VPWR supplies nothing, and the internal energy is -1/2 C V^2. The load
    is charged by the A/CIN drivers through the transmission gates, so the energy shows up in the
    driving cells, not here.
  - Its delay is only the TG's RC. A chain of tgmaj_1 (a ripple carry) degrades with every stage.
- **xnx2_1 vs xor2_1 + xnor2_1**: the same area as the pair, with 14 devices against 20, but 1.3x
  (schematic) to 1.8x (post-layout) slower, with 1.7-2.5x the VPWR energy per transition. DCVSL outputs rise
  only after the opposite output has fallen and the cross-coupled load has fought the pull-down.
- **mux2i_1** is on par with the kit's: 8 devices against 10, and about the same delay and energy.

## cplsum_1 redesign (this round)

Run not recorded: the simulations of this section (the first cell at ss, the sizing sweep, the
alternatives) and the corner delays of its status were made for the redesign committed in
15349f5; the scripts of the sweep and the alternatives are not in the repository, and their
dates are not on record.

The first cplsum_1 was 7 devices: two pass nfets (H: CIN->PN, HN: CINN->PN), a CIN inverter, an
output inverter and a pfet keeper gated by S. Its liberties at ss_027C_1v60 and ss_n40C_1v60 left the
cell out: with CIN falling and H = 0, S took about 3 ns or never fell below 20 %.

- **Cause**: an nfet passes a high only to VDD - Vtn. With body effect, that is about 0.80 V at ss,
  1.6 V, -40 C (simulated: PN settles at 0.80-0.84 V). The output inverter's DC threshold is
  0.63-0.67 V, so the output nfet sees about 0.15 V of overdrive and discharges S in nanoseconds. The
  keeper cannot help, because it only turns on once S has already fallen.
- **Sizing did not fix it**. A schematic sweep at ss -40 C: output nfet 0.52-1.2 um, output pfet
  0.42-0.55 um at L = 0.15-0.8 um, keeper 0.42-0.64 um at L = 0.15-0.3 um.
  - Every case still took 1.3-2.1 ns at ss 27 C with 10 fF, and failed or took about 3 ns at
    ss -40 C.
  - A long L (0.5 um) on the hvt output pfet even raised the inverter threshold.
  - LVT pass nfets could not be drawn by the generator then (met since c73077a: `strip n.lvt`,
    docs/m2_cells.md, "Generator capabilities added for M2").
- **New cell**: PN = H ? CIN : !CIN, driven rail to rail by both branches, then S = !PN from the output
  inverter (unchanged). This keeps the CPL-sum structure of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)", sections 2 and 3
  (CPL style; Proposed full adder): a select by H/HN between CIN and its
  complement, then an output inverter.
  - H = 1: a transmission gate passes CIN (nfet gated by H, pfet gated by HN).
  - H = 0: a clocked inverter drives !CIN. Its n stack is CIN·HN to VGND and its p stack is CIN·H to
    VPWR. It replaces the CIN inverter plus HN pass nfet, so there is no CINN node.
  - There is no keeper and no degraded level. The result is 8 devices, n 0.60 / p 0.64 um, still
    7 sites.
  - Columns (the n/p gate orders HN, CIN, H match, so the three gate columns are shared):
    n `S PN VGND HN ~XN CIN PN H CIN . .`, p `. . CIN HN PN CIN ~XP H VPWR PN S`.
- **Alternatives simulated** (schematic, 3 fF, tt / ss -40 C, the slower CIN edge):

  | option | devices | tt | ss -40 C |
  |---|---|---|---|
  | nfet pass + keeper (old) | 7 | 0.22 ns | 2.9 ns |
  | TG pass + CIN inverter | 8 | 0.12 ns | 0.26 ns |
  | dual-rail CPL with cross-coupled pfets | 10 | 0.09 ns | 0.16 ns |

  - The TG + CIN inverter version needs a 13-column placement, or 8 sites.
  - The clocked-inverter version fits the old 7 sites.
- **Status**: signoff PASS. It characterizes at all nine corners. Worst delay at the bench point:
  - ff: 0.19 ns at every temperature.
  - tt: 0.28 / 0.27 / 0.25 ns at -40 / 27 / 125 C.
  - ss: 0.51 / 0.45 / 0.39 ns at -40 / 27 / 125 C.

## Shrinking attempts (this round)

Run not recorded: the builds and searches of this section were made in the round of 15349f5 and,
for the negotiated router and the shared-tail comparison, with `tests/cases/xnx2_1/shared_tail_12`
(0c6b8e1; its README gives the counts and the comparison's bench); their commands and dates are not on
record.

- **tgmaj_1 at 4 sites (5 columns)**: 432 builds failed. They covered both device orientations, all
  six orders of A/CIN/COUT, met1 cost 0/1/3, bend cost 10/100, via cost 300/1000 and widths
  0.52/0.64, 0.42/0.42 and 0.42/0.55.
  - Each build either left one of A/CIN/COUT unrouted or left H/HN without a via landing.
  - A, CIN and COUT all cross the gate-contact band, and A and CIN also cross each other. li1 can cross
    the band only outside the two gate contacts (x <= 0.19 or x >= 1.34 um), and a met1 crossing at
    COUT's column takes the room of HN's or H's via landing.
  - tgmaj_1 stays at 5 sites.
- **xnx2_1 with shared tails** (6 pull-down nfets, two tail nfets): none of these routed. xnx2_1
  stays at 14 sites.
  - 10 gate columns (12 sites): every valid n/p placement, 512 of them, with 4 net orders at
    0.60/0.64 and again at 0.42/0.42.
  - 11 gate columns (13 sites): all 30,784 placements, with 2 net orders at 0.60/0.64 and 1 at
    0.42/0.42.
  - The two breaks of the n row leave exactly the two free gate columns the cross-coupled loads need.
    The failures are routing, not placement.
  - Again with the negotiated router: all 256 12-site placements (mirror images once) at
    0.60/0.64 and 0.42/0.42, and 5 random orders and costs on 78 of them, routed none. An exact
    SAT model of the routing grid has no wiring for the three closest placements (each net kept
    within a gate pitch of its pads), while it does for the 14-site reference. The closest is a
    grader case that must fail the build: `tests/cases/xnx2_1/shared_tail_12` (README: counts, the
    model, and a schematic comparison, 2 % faster and 4 % less charge than the 14 devices).
