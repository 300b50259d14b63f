# M2 ripple-carry chains

An adder cell is judged by how it behaves when a real router has wired it into a chain: 4- and
8-bit ripple-carry adders, placed and routed by OpenROAD, signed off, then simulated after routing.
The chains live in `blocks/chains/`. `make chains` runs every block and compares each
chain's report with its committed copy in `blocks/chains/<chain>/`, as `make test` does for the
4-bit block; `make blocks-refresh` replaces those copies, writes the tables below and copies the
chain table into `docs/m2.md` (its section "Ripple-carry chains", whose markers `make adders` keeps).

## What is run, per block

`blocks/chains/flow.py` builds the chain `ripple<n>_<cell>` from each line of `blocks/chains/chains.txt`,
and routes every n-bit chain side by side in one block, `ripple<n>_chains` (one ORFS run,
one sign-off and one OpenSTA session per corner for all chains of a width, instead of one each):

1. a structural netlist holding, per chain, `<cell>_A0..A<n-1>, <cell>_B.., <cell>_CIN ->
   <cell>_S0..S<n-1>, <cell>_COUT`, bit i's COUT driving bit i+1's CIN: each chain has its own ports;
2. ORFS (sky130hd) place and route with the kit's tap and fill cells; the netlist is kept as written
   (no resizing or buffering);
3. sign-off of the merged `6_final.gds`: Magic `drc(full)` 0, the kit KLayout deck (feol, beol,
   offgrid) 0, netgen LVS unique against OpenROAD's powered netlist (kit SPICE, our CDLs);
4. OpenSTA with the Liberty of the cell and OpenRCX's SPEF: CIN -> COUT (rise and fall) and the
   worst input -> S<n-1>, at tt and ss;
5. Magic extraction of the flat routed block with parasitic C, and with R and C (`extresist`),
   split into each chain's part (`split_netlist`: the devices and resistors connected to the
   chain's ports through anything but a supply, the supply network, the capacitors touching the
   chain; a capacitor to another chain's wire goes to ground, as each chain is simulated with the
   others at rest; a device on no chain's port stops the split); per chain, ngspice at tt 27 C 1.80 V and ss 125 C 1.60 V (model lines from `gatelabs spice-models`, the
   characterizer's own). Inputs are ideal ramps of 100 ps (0-100 %, i.e. 60 ps 20-80 %, the slew
   OpenSTA is given), every output loaded with 5 fF (OpenSTA's load too). Vectors: the
   carry-propagate vector (A = 0101.., B = its complement, CIN rising then falling), then 50 random
   vector pairs (seed 14), each vector held for three times OpenSTA's worst input -> S<n-1> delay.
   Every output at the end of every vector must equal the Verilog model (iverilog on the same
   structural netlist with the cell's Verilog model; the model itself is checked to be A+B+CIN)
   (values: blocks/chains/flow.py, `RAMP_PS`, `LOAD_PF`, `RANDOM_PAIRS`, `SEED`).
6. Measured: CIN -> COUT (50 % to 50 %) on the carry-propagate vector with the RC and with the C-only
   extraction (50 ps step), and the energy per addition = VDD x the supply charge over the 100 random
   vector changes / 100 (input sources' own energy not counted, like the M1 bench) (values:
   blocks/chains/flow.py, the measures of its ngspice deck and its 50 ps step).

Before simulating, every transistor body in the extracted netlists must sit on a supply port: one
extraction (RC extraction in the same Magic session as the DRC) once left the n-channel bodies of
ripple8_fa_1 on a floating net, and ngspice then showed every output stuck high.

The flow plants no fault. The faults that prove its checks are tests: files in tests/faults/,
listed in tests/faults/faults.toml, each applied to a copy by tests/faults/run.py, which then runs
the ordinary flow on the copy and wants the named check to fail, naming the fault's place. Both
runs take a finished `blocks/chains/run.sh test` run (build/blocks/chains/ripple4_chains) as
their `from`:

- `chains-netlist-lef`, one ORFS run of the 4-bit block, routed from that run's netlist given with
  `--netlist` and with two faults in it. The kit fa_1 chain's S1 and S2 are swapped in the netlist
  (chains_fa_1_S1_S2_swap.diff): the layout signs off against the netlist it was routed from, so
  only the post-route simulation against the model (built from the generated netlist) can see it;
  `ngspice tt` of ripple4_fa_1 fails "on S1, S2" (106 outputs differ, at ss too), its own part of
  LVS clean. fa28_1's SUM LEF pin is moved off its shapes (chains_fa28_1_SUM_lef.diff, the change
  the former `--damage lef` made with `blockflow.damage_lef`). fa28_1 is dense: no li1 gap in it is
  clear of every li1 shape and also far enough from all met1 for a via pad, so the pin sits on a
  li1 obstruction of the cell (0.55-0.72 x 1.11-1.45 um), its via pad clear. The block then fails
  LVS, and with it every chain; `own part of lvs` (`lvs_by_chain`: netgen's report of the block
  names the nets, ports and cells it cannot match, each a chain's by its port prefix) fails for
  ripple4_fa28_1 alone, naming fa28_1_S2, fa28_1_S3 and the cell gatelabs__fa28_1, and that chain
  is not simulated. The block's DRC faults (met1 spacing: met1.2 in Magic, m1.2 in the kit deck)
  are not split by chain.
- `chains-bodies`: the body check alone (`flow.py --judge-bodies`) on that run's two extracted
  netlists of ripple4_fa_1, one body of the C-only netlist rewired to a node of its own
  (chains_fa_1_X0_body.diff): `extracted bodies` fails naming X0. The R+C netlist takes no fixed
  diff: two Magic runs on one GDS numbered its resistor fragments differently.

Runs: `bash blocks/chains/run.sh test --nproc 2`, then `.venv/bin/python tests/faults/run.py
chains-netlist-lef chains-bodies --nproc 2`, commit 593ecd5, 2026-12-18 10:03-10:10 UTC, pinned
to cores 4,5 (`taskset -c 4,5`): the first PASS in 188 s wall, the second PASS in 169 s wall (the
flow run with both faults 169 s, the body check under 1 s). With each fault's change emptied in turn (the
same commit, 09:57-10:03 UTC), the harness reported that fault NOT caught.

## Chain table

"CIN->COUT" is the slower edge of the post-route (RC) simulation; per bit = (8-bit - 4-bit) / 4.
Area is the cells' area (n x the adder, plus buffers if any), not the die. Written by
`blocks/chains/table.py` from the last `make blocks-refresh`.

Run: `make blocks-refresh` (the chains of 4 and 8 bits and the allcells block; PASS), 2026-12-18
05:37-06:08 UTC, on the Liberty files of `make temps` at adf99f2 (the R+C extraction). The reports
it changed are committed in ebf135e (the 4-bit fa16_1 and fa28_1 chains) and 68f5c44 (the 8-bit
chains and allcells), whose message states the run and its times; the kit fa_1 chains' committed
reports did not change. The commit the tree was at is not on record beyond that.

<!-- chain table: begin (blocks/chains/table.py) -->
| cell | corner | area 4 / 8 bits (um^2, cells) | CIN->COUT 4 bits (ps) | CIN->COUT 8 bits (ps) | per bit (ps) | energy per addition 4 / 8 bits (fJ) | OpenSTA CIN->COUT 4 / 8 bits (ps) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__fa_1 | tt | 80.1 / 160.2 | 1832 | 3478 | 412 | 180 / 342 | 1621 / 3149 |
| sky130_fd_sc_hd__fa_1 | ss | 80.1 / 160.2 | 3001 | 5708 | 677 | 143 / 271 | 3595 / 7038 |
| fa28_1 | tt | 85.1 / 170.2 | 1489 | 2931 | 360 | 182 / 368 | 1457 / 2875 |
| fa28_1 | ss | 85.1 / 170.2 | 2291 | 4512 | 555 | 145 / 295 | 2233 / 4417 |
| fa16_1 | tt | 80.1 / n/a | 1289 | n/a | n/a | 98 / n/a | 636 / n/a |
| fa16_1 | ss | 80.1 / n/a | 2133 | n/a | n/a | 79 / n/a | 1108 / n/a |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | tt | n/a / 163.9 | n/a | 2700 | n/a | n/a / 216 | n/a / 1244 |
| fa16_1 + sky130_fd_sc_hd__buf_1 every 4 bits | ss | n/a / 163.9 | n/a | 4590 | n/a | n/a / 175 | n/a / 2337 |
<!-- chain table: end -->

fa28_1 (28-transistor mirror adder) is 17 sites against fa_1's 16, so its chains are 6 % larger.
Its carry is faster: the falling carry, the slower edge of both, takes 360 ps per bit at tt against
fa_1's 412 (-13 %) and 555 against 677 ps at ss (-18 %); 8 bits 2931 against 3478 ps at tt. Energy
per addition is about the same at 4 bits (182 against 180 fJ at tt), 8 % higher at 8 bits (368
against 342 fJ; random vectors). Figures from the table's run above.
Both chains' outputs equal the Verilog model on each of the 103 vectors simulated (the
three carry-propagate vectors and 100 random ones; `blocks/chains/ripple<n>_<cell>/report.txt`, "0 outputs
differ from the model") at both corners: 103 of the 512 input vectors of a 4-bit chain and of
the 131 072 of an 8-bit one; the others were not simulated.

fa16_1 (18 devices, 16 sites, TG carry that is never restored) is listed as `fa16_1 4` and
`fa16_1 8 buffer=sky130_fd_sc_hd__buf_1/4` (every row above is from the one `make blocks-refresh`
run named above). ripple4_fa16_1 passes unbuffered: its carry is faster
than fa_1's (1289 against 1832 ps at tt, the slower edge) at about half the energy per addition
(98 against 180 fJ). Unbuffered at 8 bits it FAILED: COUT was `x` on the carry-propagate vector at
tt and ss, because the simulation window is three OpenSTA worst delays and OpenSTA is far too
optimistic on this carry (next section). One kit `buf_1` after bit 3 restores the carry
(ripple8_fa16_1_buf4: every check passes, 0 outputs wrong at both corners), the fewest buffers
that can work since the unbuffered 8-bit chain fails.

## Times

Pinned to two cores (`taskset -c 0,1`), per block; the spread is the shared machine's load (8 cores,
load average given).

Run not recorded: runs of `blocks/chains/run.sh` on the blocks of one chain each, before the chains
of a width shared one block; the table and the last two sentences of this section ("Most of a
block ...") were committed in 07390ad, with the commands and the dates of their runs not on record.

| block | quiet | load 13-18 | load ~20 |
|---|---|---|---|
| ripple4_fa_1 | 122-147 s | 211 s | 528 s (cores 2,3) |
| ripple4_fa28_1 | - | 221 s | 501 s |
| ripple8_fa_1 | 308 s | - | 674 s (cores 2,3) |
| ripple8_fa28_1 | - | - | 774 s (cores 2,3) |
| ripple4_fa_1, S1/S2 swapped | 139 s | 231 s | 555 s |
| ripple4_fa28_1, SUM LEF pin moved (stops after sign-off) | - | 83 s | 115 s |

The three 4-bit chains are now one block, `ripple4_chains` (run not recorded: the runs of the
block and of the three blocks before it, committed in 89e2c73; their command lines and dates are
not on record): pinned to cores 4,5 with `--nproc 2` at load 6-9 it took 268 s wall and 459 s CPU
against 387 s and 581 s for the three blocks above run one after the other on the same cores just before (ORFS 81 s against 77 + 51 + 51 s; the
per-chain parts of the shared block's extraction are larger, ripple4_fa_1's RC netlist 8471
resistors against 5102 alone, yet its 103-vector runs took 56-59 s as before).
Most of a block is ORFS (70-146 s, most of it global and detailed routing) and the two 103-vector
ngspice runs on the RC extraction (tt and ss side by side, 85-300 s). `make test` runs the 4-bit
blocks (433 s at load 13-18) and the damaged copies (315 s); the 8-bit blocks run in `make chains`
(see the README).

## OpenSTA against the post-route simulation

Run: `make blocks-refresh`, 2026-12-18 05:37-06:08 UTC, on the Liberty of `make temps` at adf99f2;
reports committed in ebf135e and 68f5c44 (the run of the chain table above). The figures from other
runs below name theirs.

OpenSTA reads OpenRCX's SPEF and the cell's Liberty: for fa_1 the kit's (tt_025C_1v80; at ss the
kit's nearest, ss_100C_1v60, as the kit has no 125 C library), for fa28_1 ours
(gatelabs__tt_027C_1v80, gatelabs__ss_125C_1v60: the simulation's own corners). ngspice runs on
Magic's flat extraction at 27 C / 125 C.
Same input slew (60 ps 20-80 %) and output load (5 fF) on both sides. CIN -> COUT, ps:

<!-- sta table: begin (blocks/chains/table.py) -->
| block | corner | edge | ngspice RC | ngspice C only | OpenSTA | OpenSTA vs RC sim |
|---|---|---|---|---|---|---|
| ripple4_fa_1 | tt | rise | 1155 | 955 | 803 | -30.5 % |
| ripple4_fa_1 | tt | fall | 1832 | 1776 | 1621 | -11.5 % |
| ripple4_fa_1 | ss | rise | 1783 | 1550 | 1492 | -16.3 % |
| ripple4_fa_1 | ss | fall | 3001 | 2989 | 3595 | +19.8 % |
| ripple8_fa_1 | tt | rise | 2139 | 1775 | 1502 | -29.8 % |
| ripple8_fa_1 | tt | fall | 3478 | 3400 | 3149 | -9.5 % |
| ripple8_fa_1 | ss | rise | 3325 | 2905 | 2825 | -15.0 % |
| ripple8_fa_1 | ss | fall | 5708 | 5732 | 7038 | +23.3 % |
| ripple4_fa28_1 | tt | rise | 1225 | 1040 | 1109 | -9.5 % |
| ripple4_fa28_1 | tt | fall | 1489 | 1427 | 1457 | -2.2 % |
| ripple4_fa28_1 | ss | rise | 1995 | 1752 | 1806 | -9.4 % |
| ripple4_fa28_1 | ss | fall | 2291 | 2237 | 2233 | -2.5 % |
| ripple8_fa28_1 | tt | rise | 2346 | 2015 | 2134 | -9.0 % |
| ripple8_fa28_1 | tt | fall | 2931 | 2804 | 2875 | -1.9 % |
| ripple8_fa28_1 | ss | rise | 3832 | 3408 | 3492 | -8.9 % |
| ripple8_fa28_1 | ss | fall | 4512 | 4416 | 4417 | -2.1 % |
| ripple4_fa16_1 | tt | rise | 1289 | 882 | 636 | -50.7 % |
| ripple4_fa16_1 | tt | fall | 643 | 445 | 460 | -28.5 % |
| ripple4_fa16_1 | ss | rise | 2133 | 1505 | 1108 | -48.0 % |
| ripple4_fa16_1 | ss | fall | 1096 | 781 | 752 | -31.4 % |
| ripple8_fa16_1_buf4 | tt | rise | 2700 | 2030 | 1244 | -53.9 % |
| ripple8_fa16_1_buf4 | tt | fall | 1435 | 1055 | 995 | -30.7 % |
| ripple8_fa16_1_buf4 | ss | rise | 4590 | 3470 | 2337 | -49.1 % |
| ripple8_fa16_1_buf4 | ss | fall | 2483 | 1878 | 1691 | -31.9 % |
<!-- sta table: end -->

**fa16_1 (our Liberty): OpenSTA is 48-54 % under the simulated rising carry, 28-32 % under the
falling one, at 4 and 8 bits** (59-64 % and 32-39 % with the Liberty of the C-only extraction,
before 2026-12-18; run not recorded: the chains' run behind b6c81b2, its date not on record). Each fa16_1 passes CIN to COUT through a transmission gate, so the
carry of n bits is one RC line of n gates in series, whose delay grows with the square of its
length, driven from the CIN source. The Liberty arc CIN->COUT is measured on one cell driven by an
ideal ramp into a capacitor; OpenSTA adds such arcs stage by stage and cannot see the series
resistance of the gates before it (OpenSTA is 26-39 % under even the C-only simulation on the
rise). Timing a chain of fa16_1 with OpenSTA is therefore unsafe without a buffer every few
bits; the lab sheet (`labs/fa16_1/README.md`) says so; the generated datasheet does not yet
(missed: OpenSTA within 10 % of the chains' simulated CIN -> COUT) (missed: a half-page datasheet).

**fa28_1 (our Liberty).** The falling carry agrees within 1.9-2.5 %, the rising one is 8.9-9.5 %
slower in the RC simulation than OpenSTA says. With the Liberty of the C-only extraction (before
2026-12-18; run not recorded: the chains' run behind 7311e78, its date not on record) the rising
carry was 18-22 % slower and the falling one 3.9-5.4 %: the resistance
`extresist` puts into the cells' own poly and li1 was in neither the Liberty table nor OpenRCX's
SPEF (which holds only the routed wires). The Liberty is now characterized on each cell's R+C
extraction (docs/liberty.md), which closed about half of that gap on the rise; what is left was not
measured further (OpenRCX's wire model against Magic's, the input slew of each stage).

**fa_1 (the kit's Liberty).** Both edges differ by more than 15 % somewhere, for two separate reasons:

- **Wire and terminal resistance** (rising edge): the RC extraction is 20-21 % slower than the
  C-only one on the rising carry at tt (4 bits: 1155 against 955 ps) and 14-15 % at ss, and within
  3.2 % on the falling one. OpenSTA's delay comes from the cell's Liberty table plus OpenRCX's wire RC; Magic's
  `extresist` also puts resistance into the cells' own poly and local interconnect, which the
  Liberty table (characterized on the kit's own extraction) does not see again.
- **The kit's Liberty against the models we simulate with** (falling edge, above all at ss). A lone
  kit fa_1, extracted by Magic with C, simulated at the Liberty's own table point (CIN slew and
  COUT load of the table's 4th index each; `gatelabs spice-models` models).

  Run not recorded: the lone fa_1's extraction and simulation, committed in 1167c28; its command
  and date are not on record. The Liberty columns are the kit's files (tt_025C_1v80, ss_100C_1v60).

  | corner | Liberty CIN->COUT rise / fall (ps) | ngspice rise / fall (ps) |
  |---|---|---|
  | tt, slew 122 ps, load 8.85 fF (Liberty tt_025C) | 226 / 481 | 236 / 427 (25 C) |
  | ss, slew 224 ps, load 13.06 fF (Liberty ss_100C_1v60) | 490 / 1121 | 454 / 796 (100 C), 450 / 780 (125 C) |

  The kit's ss library is 29 % slower than the models on the falling carry already in one cell,
  so OpenSTA is pessimistic on the ss fall (+19.8 and +23.3 % over the chain, in the table of the run
of `make blocks-refresh` above) although the simulation
  runs 25 C hotter; the 125 C run is not slower than 100 C here (at 1.60 V the ss devices are near
  their temperature-inversion point). At tt the Liberty is 4 % fast on the rise and 11 % slow on the
  fall in one cell; along the chain the rise difference grows with the wire R above.

So OpenSTA on the kit's Liberty is not a sign-off-grade estimate of this chain on either side: too
optimistic on the rising carry at tt (-30.5 and -29.8 %), too pessimistic on the falling carry at ss
(+19.8 and +23.3 %) (run: `make blocks-refresh`, reports committed in ebf135e and 68f5c44,
2026-12-18).
The post-route simulation is the number the table uses.
