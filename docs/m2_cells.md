# M2 adder cells: area and generator capabilities

## Cells

Run not recorded: the delays of the table below are from characterizations on the extracted
netlist with parasitic C and no R, each committed with its cell's change (xnx8_1 at 0285f76,
ha_1 at 4856a81, cplsum_1 at da2e7d1, fa16_1 at aba3bbd), and the figures of the paragraphs
under it from the runs committed with the 10-site ha_1 (f2ea994, 2eac332) and with the cells'
changes; their commands and dates are not on record. The committed Liberty files are
since characterized on the R+C extraction (docs/liberty.md); the datasheets
(`cells/<cell>/<cell>.md`) give their delays.

Area against the project's site goals (docs/spec.toml `sites`: the kit's sites for the same function), from the committed
LEF; delays are the worst `cell_rise` / `cell_fall` at the datasheet point (input slew
0.122 ns, load 9.52 fF) from a characterization of these cells at tt 27 C 1.80 V and
ss 125 C 1.60 V on the extracted netlist with parasitic C. Every delivered cell signs off
(Magic `drc(full)` and the kit deck between taps and in the abutment array, LVS unique
match, no XOR-equal kit cell) and passes its lab's grader cases, whose simulation runs
every input vector on the R+C extraction at tt 27 C and ss 125 C. All three characterized
without failure at all nine corners (`make temps`); `tests/integration/views_cold.rs` keeps them
checked at ss -40 C.

| cell | devices | sites | goal | worst delay tt / ss (ns) | swing |
|---|---|---|---|---|---|
| xnx8_1 | 9 | 9 | <= 7 (missed: xnx8_1 <= 7 sites), see below | 0.35 / 0.50 (A->XN rise / B->X rise; 0.36 / 0.51 with the maze routing, 0.35 / 0.92 before the ss -40 C fix) | full at both corners |
| ha_1 | 12 | 11 | <= 10 (missed: ha_1 <= 10 sites); the 10-site redraw below was not taken | 0.34 / 0.51 (A->SUM fall; 0.35 / 0.51 with the earlier maze routing) | full at both corners |
| cplsum_1 | 7 (4 lvt) | 11 | - (7 as the TG version) | 0.38 / 0.75 (CIN->S rise / fall; were 0.40 / 0.82) | full at both corners |
| fa16_1 | 18 (15 + the A.B stack on H + a second finger of the H inverter's pfet) | 16 | <= 16 | 0.67 / 0.97 (A->SUM rise; 0.70 / 1.03 before the 0.68 um pfet stack); characterizes at all nine corners (see "fa16_1 at ss -40 C" below) | full at tt 27 C and ss 125 C (grader sim) |
| fa28_1 | 28 (COUT inverter in two fingers) | 17 | <= 16 (missed: fa28_1 worst delay within 5 % of kit fa_1 at no more area), see "Routing the full adders, and their widths" | characterized at all nine corners (`cells/fa28_1/fa28_1.md`) | full at both corners (grader sim) |
| fa28_2 | 28 (both inverters in two fingers) | 18 | <= 18 | characterized at all nine corners (`cells/fa28_2/fa28_2.md`) | full at both corners (grader sim) |

**xnx8_1** makes XN from A and B alone: two pass nfets (B passes A, A passes B) for its 0s,
a pfet stack A.B for its 1 at A = B = 0, and a feedback pfet gated by X that lifts XN from
VDD - Vtn to VDD at A = B = 1; an inverter drives X = !XN, and an nfet stack A.B pulls X
low at A = B = 1 (see "Slow cold corner" below for why). That is nine devices (missed: xnx8_1 of 8 transistors); the classic
eight-transistor module (pass pfets plus an nfet stack for X) leaves X at about |Vtp|
when A = B = 0. Both outputs are full swing, so no reduced swing had to be stated.

**ha_1 at 10 sites: drawn, signed off, not taken** (missed: ha_1 <= 10 sites). A 13-device redraw meets the goal: an
inverter makes AN = !A, and SUM and XN are each a 2:1 selection of the full-swing signals
A, AN and B (SUM passes AN when B = 1 by an nfet, A when B = 0 by a pfet, B when A = 0 by a
transmission gate; XN likewise), so no node waits at VDD - Vtn; the carry is the TG/pull-down
pair as before. Its n devices form one cycle,
VGND-[SUM]-COUT-[XN]-A-[B]-XN-[A]-B-[AN]-SUM-[B]-AN-[A]-VGND, so all seven share one
diffusion run; the p devices form one path plus the TG pfet on its own diffusion at the left:
eight gate columns, 10 sites (a 9-site split-column version did not route in 90 orders and
cost settings). It signed off (Magic, kit deck, abutment screen, LVS unique), characterized
at all nine corners and passed its grader cases on the `area` branch. It is not the reference
because SUM becomes a pass output like COUT: at 1.5 ns input slew and 0.5 fF it follows the
input edge, and its worst transition exceeds max_transition 1.5 ns at every corner (SUM
1.52-1.75 ns; COUT 1.55 / 1.73 ns at ss 27 / -40 C). A library cell whose both outputs are
undriven is a step back from the 11-site cell, whose SUM is an inverter; meeting 10 sites
with driven outputs needs one more inverter pair, which the 10-site placement has no room
for. The source is on the `area` branch (commit 56704f9) for a later attempt.

**cplsum_1** is now a true CPL sum. An inverter makes the complementary pass variable
CINN, and two nfet_01v8_lvt pass devices selected by H and HN drive PN = !S. An output
inverter with an lvt nfet drives S, and a pfet gated by S restores PN's high level. The
CIN inverter's nfet is lvt as well, only so that all four nfets form one lvt strip (two
n strips need three free columns between them). Compared with the TG version it uses 7
devices instead of 8 and is 4 sites wider. It is slower: PN rises only through an nfet.
The width comes from the lvtn rules, which the generator keeps inside the cell (below):
every lvt gate sits at least 0.76 um from each side. cplsum_1 has no low-supply input, so its
four lvt nfets are more than the specification allows (missed: nfet_01v8_lvt only where a
low-supply input needs it).

The allcells block with the two new cells placed before tgmaj_1 (`cells.txt`) passed
`blocks/allcells/run.sh real` and `damaged`, first with the cells as drawn before the
ss -40 C fix and again with the committed ones (real: ORFS, router DRC, Magic, KLayout,
netgen unique match and OpenSTA all pass; damaged: rejected by Magic, KLayout and LVS).
Two things showed up on the way:
- With ha_1 last in the chain, its COUT feeds the output buffer. The detailed router then
  reports an antenna violation and cannot insert a diode on the flow's dont_touch net
  (ODB-0373), because our LEF pins carry no ANTENNADIFFAREA. Adding ANTENNAGATEAREA and
  ANTENNADIFFAREA to our LEF fixed that run but set off the same error on an input net in
  the damaged run, so it is left out, and the block keeps tgmaj_1 last (missed: LEF antenna data on every signal pin).
- A cell whose gate-contact row sits off the library's 1.36 um (xnx8_1 with 0.90 um
  pfets had it at 1.245 um) leaves an NPC neck beside its neighbour (npc.1 in the block).
  On this branch the new cells keep the row at 1.36 um. The abutment rule on
  main now draws a fixed NPC band, which also caps nfets at 0.65 um; the new cells keep
  to that cap (lvt pass nfets 0.50 um).
- When this branch meets main's abutment rule, `Layout::edge_rule_breaks` will reject
  cplsum_1's hvtp. The template band is cut by an inner hole, so its two pieces touch
  the side edges without being the full-width band. The band's profile at each edge is
  unchanged (the hole keeps an hvtp width inside each side), so the rule should accept
  pieces that equal the band within the keep-back of each edge. Without the hole, lvtn.9
  limits lvt nfets to 0.32 um, below the library's 0.36 um.

## Slow cold corner (ss -40 C 1.60 V): what failed and the fix

Run not recorded: the characterizations and ngspice runs of this section, on the extracted
netlists with C, were committed with the fixes (da2e7d1) and with ha_1's redraw, and ha_1
COUT's transitions with the libraries before ebf135e (4856a81 the last); their commands and dates
are not on record.

As first drawn, all three cells failed characterization at ss_n40C_1v60 (and xnx8_1, ha_1
at ss_027C_1v60): an output did not switch inside the characterizer's window of
3 ns + 60 kOhm x load after the input edge. The common cause is a pass-nfet high: an nfet
passes a 1 only to VDD - Vtn, with body effect, which at ss -40 C 1.60 V is about 0.78 V
through a standard nfet and still only about 0.81-0.87 V through an lvt one, close to
the switching point of the following inverter (whose nfet is barely on there). Level
restoration waited on the loaded output itself (the feedback pfet is gated by X, SUM or
S), so the larger the load, the longer the node sat at VDD - Vtn. Measured on the
extracted netlists (ngspice, ss -40 C, fastest input edge, 50 % to 50 %):

| cell, arc | 0.5 fF | 9.5 fF | 68 fF | 181 fF |
|---|---|---|---|---|
| window (3 ns + 60 kOhm x load) | 3.03 | 3.57 | 7.07 | 13.9 |
| xnx8_1 A->X fall (B = 1), as drawn | 1.86 | 4.20 | - | no switch in 20 ns |
| xnx8_1 with the A.B nfet stack on X | 0.05 | 0.13 | - | 1.70 |
| cplsum_1 CIN->S fall (H = 0), as drawn | 1.07 | 2.29 | 7.25 | 14.4 |
| cplsum_1 with an lvt output-inverter nfet (0.50 um) | 0.68 | 1.41 | 4.49 | 9.13 |

In xnx8_1 XN stayed at 0.77-0.79 V one nanosecond after A rose, at every load. ha_1 failed
the same way on SUM, and COUT with it (its TG pfet is gated by SUM).

Fixes, with their cost:
- xnx8_1 (and ha_1 until it was redrawn, above): an nfet stack A.B from X (SUM) to VGND
  pulls the output low at once when A = B = 1, from full-swing gates; the feedback pfet then restores XN. Two devices
  and two sites each (xnx8_1 9 devices, 9 sites, goal 7; ha_1 12 devices, 11 sites, goal
  10). The alternatives tried: lvt pass nfets alone left xnx8_1 at 12.2 ns against
  13.9 ns at 181 fF (too little margin), and a two-finger standard inverter nfet
  (1.30 um) 14.5 ns; lvt pass nfets plus a two-finger inverter nfet were fast enough
  (6.7 ns, simulated with the device models swapped, not drawn). lvt gates must sit
  0.76 um from both cell sides: the lvt pass pair alone already needed two more columns
  (8 sites) and did not route in a few hundred net orders and cost settings. For ha_1 a
  10-site placement with the stack (n in one diffusion run, the TG pfet on its own
  column at the left) did not route in about 1700 net orders and cost settings.
- cplsum_1: the output inverter's nfet is lvt (0.50 um); two sites, no extra device.
- ha_1 as drawn then also lost its SUM inverter skew (now n 0.52 / p 0.64, was 0.65 / 0.50): with the
  stack the inverter need not switch on XN's reduced high. The higher switching point
  lets SUM rise earlier while A falls, so the COUT pull-down takes over sooner.

**ha_1 COUT at the slowest input slew: an open defect until the Liberty capped A's
max_transition (met since ebf135e).** COUT follows A through the TG pfet until the pull-down
takes over, so its fall transition tracks A's slew. At 1.5 ns input slew and the smallest load
it exceeded max_transition 1.5 ns in the libraries before ebf135e: 1.59 (tt 27 C), 1.58-1.61
(tt 125 / -40 C), 1.78-1.89 (ss), after the re-route by the negotiated router (1.60, 1.59-1.62
and 1.79-1.90 with the maze routing); the ff corners were below (1.45-1.47; they were 1.49-1.52
as first drawn, and tt 27 C was 1.63). The libraries now cap A's max_transition where COUT's
first load reaches the limit (1.3292 ns at tt, cells/ha_1/ha_1__tt_027C_1v80.lib, run: `make temps`,
adf99f2, 2026-12-18 05:09-05:37 UTC, as ebf135e's message states; docs/liberty.md,
"Limits consistent with max_transition"), and `tests/integration/views_libs.rs`
(`every_library_reads_back_in_liberty_db_with_the_kits_structure`) checks every transition up to
each input's max_transition against the output's limit. COUT is still a pass output: a driven
stage (e.g. an inverter pair, or a static carry) would let A take the full 1.5 ns.

(The 10-site redraw above would have widened this excess to SUM at every corner; that is why it was not taken.)

All three now characterize at all nine corners without failure. `tests/integration/views_cold.rs`
characterizes the three cells at ss_n40C_1v60 with 3x3 tables (fastest slew; 0.5, 9.5
and 181 fF; values: tests/integration/views_cold.rs) on every `make test`; on the cells as first drawn it failed for all three
(xnx8_1 A->X at 9.5 fF, ha_1 A->COUT at 0.5 fF, cplsum_1 CIN->S at 181 fF).

## fa16_1 at ss -40 C: the stack fix, and the second pfet finger

Run not recorded: the benches, characterizations, searches and sign-offs of this section were
committed with the stack (1e485c4) and with the second finger (114ceb7); the check of the
pinching order at 9b27d9d is the last paragraph's. Their dates are not on record.

The withdrawn fa16_1 (15 devices, 14 sites) failed characterization at ss_n40C_1v60 first at
A->COUT (rise, `!A&B&!CIN`, smallest load): when A = B = 1, HN rises through the pass
nfets only to VDD - Vtn, so H falls as slowly as in xnx8_1 before its fix, and COUT's TG
(pfet gated by H) and the SUM stage wait on H. H also feeds the SUM inverter's pfet source,
so with SUM high and CIN = 0 SUM's load drains into H while it falls. A bench of all 56
ordered input transitions with 181 fF on both outputs (ss -40 C 1.60 V, ideal 20 ps
edges, the extracted netlist with C; 50 %-to-50 %) compared the candidates on the
extracted netlist with devices edited in:

| fa16_1 variant | worst delay, 181 fF | note |
|---|---|---|
| as withdrawn | 15.5 ns (SUM 100->110); COUT 010->110 still at 1.16 V after 20 ns | window 3 ns + 60 kOhm x 181 fF = 13.9 ns |
| H inverter nfet lvt (no added device) | 13.3 ns (SUM 011->111) | 4 % margin; an lvt strip also needs 0.76 um from the side |
| A.B nfet stack pulling H low (two devices, as in xnx8_1 / ha_1) | 9.8 ns (SUM 011->100, the CIN path) | adopted |

Drawn with the stack (n: VGND-[HN]-H-[A]-N-[B]-VGND as in xnx8_1; p: the A.B stack over
the nfet stack, then the feedback pfet), fa16_1 has 17 devices in 16 sites (7.36 um, the
kit fa_1's width); the negotiated router routes it (`order HN COUT B H A CIN SUM`,
`cost met1=10 bend=30`, found by a random search: 5 of 60 orders at that cost). It signs
off (Magic `drc(full)` 0 and the kit deck 0 between taps, in the array and in the
abutment pairs; LVS unique) and its lab's cases grade as their manifest says (reference
passes; carry-select cut and missing contact fail LVS; the skeleton fails build; the met1 island fails
both DRCs), with their coordinates moved to the new layout.

Characterized in all nine corners (7x7 tables, into `build/`, not committed), eight pass,
ss 27 C among them. **ss -40 C still failed** (met since 8cc2f01, the second finger below), on a second, independent weakness:
A->SUM rise in `!A&!B&!CIN` at the largest load (181 fF) does not reach 80 % inside the
window. SUM then rises through two hvt pfets in series (the H inverter's pfet and the
SUM inverter's pfet, whose source is H). SUM rise 000->100 at 181 fF, ss -40 C, time from
the A edge to 80 % of VDD, with the two pfets' widths edited in the extracted netlist of
the stack layout:

| H inverter pfet / SUM inverter pfet | to 80 % |
|---|---|
| 0.64 / 0.64 um (drawn) | 16.8 ns |
| 0.72 / 0.72 | 14.5 ns |
| 0.80 / 0.64, 0.64 / 0.80 | 14.5, 15.1 ns |
| 0.80 / 0.80 (the widest that keeps the gate-contact row at 1.36 um) | 12.8 ns |
| two fingers each (1.28 / 1.28) | 7.6 ns |

0.80 / 0.80 would pass by 8 % but did not route: 370 order/cost trials (90 orders at
`met1=10 bend=30`, 50 each at `met1=5` and `met1=2` with `bend=30`, 40 each at
`met1=1 share=300 growth=130` and `met1=0`) found none; the wider p diffusion at both
ends of the cell takes the li1 lane above the gate contacts. Two fingers fit without split
columns: a search over Euler trails of both strips (two runs each) found placements 27
columns wide (15 sites), for example
`strip n w=0.52 : VGND B ~N A H HN VGND . . . . . . . B A HN B A HN COUT H CIN HN SUM CIN HN`
under `strip p w=0.64 : HN B ~M A VPWR HN H CIN SUM H CIN HN COUT H A . . . . . HN H@0.42 VPWR HN H CIN SUM`
(the p strip's first run carries one finger of each inverter pfet, the second run the
feedback pfet and the other fingers). It did not route in 120 trials (60 orders at
`met1=10 bend=30` and at `met1=2 bend=30`); the other placements of that width, or one
more site for routing room, are the next thing to try. That was what was left before
fa16_1 could return.

**Fixed by a second finger of the H inverter's pfet only.** The p strip leaves columns
10-16 free, and columns 10-11 carry no n gate, so the H inverter's pfet gets its second
finger there at no cost in width: `... HN H@0.42 VPWR HN H . . . . . A ...` (gate HN, drain
H, sharing VPWR with the feedback pfet); the SUM inverter's pfet stays at 0.64 um. On the
schematic (`.cdl` widths, no parasitics; ss -40 C 1.60 V, 20 ps A edge, 181 fF on both
outputs) SUM 000->100 reaches 80 % after 16.4 ns (drawn), 12.5 ns (0.80 / 0.80), 11.8 ns
(H pfet two fingers, SUM pfet 0.64), 10.1 ns (two fingers / 0.80) and 8.0 ns (two fingers
each), following the extracted numbers above within 0.4 ns. A search over net orders
(403 tries, `met1=10`, `5` or `2` with `bend=30`) routed 4; `order A H COUT CIN B HN SUM`
at `met1=10 bend=30` is taken. The cell stays 16 sites (7.36 um), signs off (`gatelabs
signoff cells/fa16_1`: Magic `drc(full)` 0 and kit deck 0 between taps and in the array,
abutment screen 0 of 1772 junctions and pair layouts 0 / 0, LVS unique, XOR unique) and
characterizes at all nine corners (`gatelabs characterize cells/fa16_1 --all-corners`,
9 of 9 jobs ok, 466 s on 8 threads). At ss -40 C the A->SUM rise in `!B&!CIN` at 181 fF is
now 8.9 ns (fastest input slew) to 9.7 ns (slowest). The price is one more pfet gate on
HN: the worst datasheet delays rose by about 5 % (A->SUM rise 0.671 -> 0.700 ns at tt,
0.985 -> 1.028 ns at ss 125 C), while CIN->SUM rise fell (0.349 -> 0.277 ns at tt, the
new route). Its lab's grader cases kept their coordinates (the placement only gained
columns 10-11 of the p strip; the met1 wire at y 1.97-2.11 under the `m1_spacing` island
is still routed) and grade as their manifest says.

A router gap seen on the way (met since 824389d): order `B H A CIN COUT HN SUM` at
`met1=10 bend=30` routed without a router error, yet the layout had li.3 (li1 spacing) x4 in
Magic and x2 in the kit deck near (3.15-3.30, 1.45-1.53) um, by the gate contacts of column 13:
the router's own checker passed a wire that the decks rejected. Since 824389d the route checker
breaks li1/met1 spacing at same-net corners pinching an open gap as Magic and the kit deck do,
and the router patches such a gap or fails naming the nets (`tests/integration/route_corner_pinch.rs`).
The same order and costs on the cell as now drawn, at 9b27d9d (`gatelabs build` of a copy of
cells/fa16_1 with that order, then `gatelabs signoff`, under build/): routed, Magic and kit deck
0 between taps and in the array, LVS unique.


## fa16_1 PDP: where the energy and the delay go

Run not recorded: the figures before the re-route (the "Before" and "After" points, the method's,
the energy and delay splits, the candidates, the 0.68 um stack's sign-off and chains) were
committed with the 0.68 um stack (aba3bbd); the script behind the splits and the candidates is
not in the repository. Their dates are not on record. The figures of the current routing name
their run inline.

Goal: PDP <= 0.6 x kit fa_1 on the M2 adder bench (tt 1.8 V 27 C; docs/spec.toml `fa16_1_pdp`)
and correct at every sweep point (specification, section 5.3). Before: 508.3 ps x 2.033 uW = 1.033 fJ, 0.88 x fa_1's 1.178 fJ. **After: the
pfet stack widened from 0.64 to 0.68 um, 486.7 ps x 2.036 uW = 0.991 fJ, 0.84 x** (`gatelabs
adders`, extracted layout; that layout's committed sweep read 486.6 ps x 2.044 uW = 0.9949 fJ).
**Now, re-routed by the negotiated router's restarts (d8fbde8; still 18 devices and 16 sites):
478.4 ps x 2.042 uW = 0.9771 fJ, 0.83 x** (run: `make adders`, 04e9b3b, 2026-12-18 04:07 UTC;
[m2.md](m2.md)). 0.6 x was not
reached (missed: fa16_1 PDP <= 0.6 x kit fa_1); below is why. The analysis and candidates below were measured on earlier routings.
Those figures are the cell supply's alone. The bench now also counts the energy
each cell draws through its input pins and judges the goal on the total (supply + inputs):
478.4 ps x 4.709 uW = 2.253 fJ, 0.92 x fa_1's 558.0 ps x 4.390 uW = 2.450 fJ, fa16_1's inputs
drawing 2.667 uW against fa_1's 2.279 uW (run: `make adders`, 04e9b3b, 2026-12-18 04:07 UTC;
[m2.md](m2.md)). The candidates below were ranked on supply power only.

Method. A script wrote the bench's deck (two kit inv_1 per input and as the load, 56
transitions, 10 ns slots, the cell on its own supply) around any subckt and measured it as
`src/adderbench/measure.rs` does; on the extracted R+C netlist it gave 508.4 ps / 2.034 uW
like `gatelabs adders`. That script is not in the repository, so the energy and delay splits
and the candidates' figures below cannot be rerun from here. Candidates were ranked by editing devices in
the extracted netlist (widths with ad/as/pd/ps scaled; devices removed or added). The
schematic (`.cdl`, no parasitics, no diffusion areas) is no use for this: it gives 298 ps
and 1.16 uW, about half of both.

Where the supply energy goes (1139 fJ over the 56 transitions; each VPWR-side device's
source through its own 0 V source): the H inverter's two pfets 623 fJ (charging H, and
SUM through the SUM inverter's pfet when CIN = 0), the feedback pfet 296 fJ, the pfet stack
219 fJ. The feedback pfet's share is contention: on every transition that leaves A = B
(24 of 56) a pass nfet pulls HN low while the feedback pfet, gated by H = 0, holds it up
until H rises, about 10 fJ each. The SUM and COUT edges that come through transmission
gates are paid by the input drivers, which the bench does not count.

Where the delay goes: the worst arc is A->SUM 101->001 (and B->SUM 011->001). A falls at
69 ps (50 %), HN reaches 50 % at 432 ps, H at 545 ps, SUM at 577 ps: 363 of the 508 ps
are HN rising through the two series hvt pfets of the stack, which also charge SUM through
the SUM inverter's nfet (CIN = 1, source HN). The next arc, A->SUM 000->100 (about 420 ps),
is HN falling against the feedback pfet, then SUM rising through the H inverter's pfet and
the SUM inverter's pfet in series.

Candidates (extracted netlist, devices edited; tt 1.8 V 27 C; PDP / kit fa_1's 1.178 fJ):

| change | delay (ps) | power (uW) | PDP | what it breaks |
|---|---|---|---|---|
| none | 508.4 | 2.034 | 0.88 x | - |
| no feedback pfet | 497.8 | 1.625 | 0.69 x | the sweep fails at tt 27 C 1.0 / 1.2 V, 125 C 1.0 V, -40 C 1.2 / 1.4 V: at A = B = 1 HN stays at VDD - Vtn, the SUM TG nfet barely opens and SUM does not fall (100->110) |
| no feedback pfet, no second H pfet finger | 468.8 | 1.458 | 0.58 x | the same, and SUM 000->100 at ss -40 C 1.6 V, 181 fF, 20 ps edge: 18.5 ns to 80 % against 13.4 ns |
| feedback pfet as two 0.42 um pfets in series | 510.7 | 1.905 | 0.83 x | passes the low-VDD points; needs two more p columns, which the placement does not have |
| feedback pfet L = 0.5 / 1.0 um | 511.9 / 516.9 | 1.896 / 1.959 | 0.82 / 0.86 x | L = 0.5: the sweep fails at tt 27 C 1.0 V; the generator draws L = 0.15 only |
| pfet stack 0.68 / 0.72 / 0.80 um | 486.9 / 467.6 / 434.5 | 2.037 / 2.040 / 2.047 | 0.84 / 0.81 / 0.75 x | 0.68 is the widest that routes (below) |
| stack 0.80 + feedback pfet in series | 437.3 | 1.917 | 0.71 x | layout: neither fits |
| pass nfets 0.42 / 0.64, H inverter nfet 0.64 / 0.74, SUM inverter nfet 0.42, H pfet finger 0.42 | 493-515 | 2.00-2.09 | 0.85-0.88 x | the finger at 0.42: SUM 000->100 at ss -40 C, 181 fF, 14.2 ns against 13.4 ns |
| carry TG pfets 0.42 (with stack 0.80) | 428.0 | 2.011 | 0.73 x | COUT 010->110 at ss -40 C, 181 fF: 8.5 ns against 6.6 ns |

Why 0.6 x is out of reach in 16 sites with this topology (missed: fa16_1 PDP <= 0.6 x kit fa_1): it needs both the faster HN rise
(a much wider stack, 0.75 x alone) and no feedback contention (0.69 x alone), and the
feedback pfet is what keeps HN at VDD when A = B = 1, without which the cell fails at
1.0-1.4 V. A weaker restorer (two in series) lowers the supply energy by 72 fJ, a quarter of the
feedback pfet's 296 fJ. Widening the
stack beyond 0.68 um moves the gate-contact row down from 1.36 um (0.70 um already does),
and then the cell did not route: 0 of 830 order/cost trials, random net orders with the
negotiated router (the cost lines of the earlier searches, or random met1/bend/share/growth)
or the maze router (0.80 um stack: 540; 0.76 um: 80; 0.72 um: 150; A alone at 0.80 um: 60). A second stack finger
would need p gates A and B over the n strip's A (x 2.92) and B (x 3.40) columns with VPWR
at x 2.68, where the H inverter's second finger has its H drain; no reordering of the p
strip alone frees it, so that needs a new placement of both strips.

tt -40 C 1.0 V still fails, as kit fa_1 does (missed: fa16_1 correct at every sweep point): the kit inv_1 drivers take more than 2 ns to
swing the inputs, and SUM (000->001, through the TG from CIN) ends the slot at 0.64 V (0.690 V
with 66 failing checks on the current routing (run: `make adders`, 04e9b3b, 2026-12-18 04:07
UTC)).
Widening the SUM TG pfet to 1.28 um, or every pfet on SUM and COUT, did not help (68
failing checks became 75 and 83).

The 0.68 um stack changes the diffusion only (the route, every contact and wire are the
same as before; XOR with the previous GDS: diff only). It signs off (Magic `drc(full)` 0
and kit deck 0 between taps and in the array, abutment screen 0 of 1772, pair layouts
0 / 0, LVS unique, XOR unique), characterizes at all nine corners (9 of 9 jobs ok; A->SUM
rise 0.700 -> 0.667 ns at tt and 1.028 -> 0.974 ns at ss 125 C), grades its lab cases as
the manifest says, and `blocks/chains/run.sh test --cell fa16_1` and the 8-bit buffered
chain pass (CIN->COUT unchanged: 1194.5 / 571.6 ps at tt). On the bench the PDP of every passing sweep
point falls by 2.7-4.9 % (the same one point, tt -40 C 1.0 V, fails) (missed: fa16_1 correct at every sweep point); ss 27 C 1.8 V: 635.4 ps, 1.279 fJ.

fa16_1 was then re-routed by the negotiated router's restarts (commit d8fbde8, the new LEF).
With `make adders` rerun on it and compared with the sweep committed before it, on every
passing point the delay falls by 0.7-1.7 % and the PDP by 0.8-1.9 %, while power moves by at
most 0.3 %; the same one point, tt -40 C 1.0 V, fails (1 FAIL of 17 points before and after)
(run not recorded: the rerun committed in 9aee2e9, its date not on record; the figures after the
arrows below are also those of `make adders` at 04e9b3b, 2026-12-18 04:07 UTC, docs/m2.md).
At tt 1.8 V 27 C: 486.6 -> 478.4 ps, 2.044 -> 2.042 uW, 0.9949 -> 0.9771 fJ, 0.84 -> 0.83 x
kit fa_1's 1.178 fJ; at ss 27 C 1.8 V: 626.4 ps, 1.264 fJ. fa16_1's delays in the table at the
top predate this re-route (a characterization on the C-only extraction); its committed Liberty
files were regenerated since, on the R+C extraction (ebf135e), and `tests/integration/views_libs.rs`
holds them equal to a characterization of the cell as drawn
(missed: fa16_1 correct at every sweep point).

## Generator capabilities added for M2

- Per-device widths in a strip: a gate token `net@<um>`. The diffusion steps beside that
  gate (poly.7 past the gate, or out to the run's end where a shorter stub would break
  difftap.1), and a contact between devices of two widths fits the narrower one.
- Multi-finger devices: fingers are written out and share diffusion (`Y A VGND A Y`).
  `SymbolicCell::devices` merges them into one netlist device with the widths summed,
  as netgen does (parallel `w add`).
- nfet_01v8_lvt (`strip n.lvt`): the lvtn encloses every gate by 0.18 um (lvtn.4b). Its
  bottom edge keeps half of lvtn.2 (0.19 um) from the rail line, so the diffusion is raised
  to 0.37 um and a mirrored row's lvtn stays 0.38 um away. The hvtp band gets a hole that
  keeps lvtn.9 (0.38 um), and pfets over the hole must keep hvtp.3. The lvtn and the hole
  stay inside the cell, with at least an hvtp width (hvtp.1) of the template band at each
  side. The cell's edges therefore look like every other cell's: no new edge profile for
  the abutment check, and no dependence on the neighbour (kit cells draw no lvtn). The
  cost is that the first lvt gate sits at least 0.76 um from the side, and lvt nfets are
  at most about 0.6 um wide under 0.64 um pfets. The numbers are in `src/tech.rs`.
- A fix found by a 0.90 um pfet: gate contacts keep licon.9 + psdm.5a (0.235 um) from p
  diffusion, not licon.14's 0.19 um. Magic checks the sum; the earlier cells never came
  near it and are unchanged byte for byte.

- Split gate columns (`/net` on the n and the p strip of one column): the n gate gets its
  own poly and contact as low as the n strip allows, the p gate its own as high as the p
  strip allows, so a transmission gate (n gated by HN, p by H) takes one column instead of
  two. The two contacts need 0.54 um between the strips' contact limits (poly.2 and li.3
  between the pads), so the strips must be narrower than the library's 0.52 / 0.64 um
  (n 0.48 with p 0.60 fits and keeps the row of the other gate contacts at 1.36 um).
  Diffusion contacts beside a split column stay li.3 clear of its contacts; the contacts'
  NPC is one piece below and one above the template band, merged with it, so the edge
  rule holds. Proven on a test cell (a split transmission gate plus an inverter): Magic
  `drc(full)` 0 and the kit deck 0 between taps and in the array, LVS unique, abutment
  screen 0. The existing cells build byte for byte as before (GDS and LEF). It trades
  lanes for columns: a split column's two contacts block both li1 tracks beside the row
  there. No delivered cell uses it: the negotiated router routed the adders as they were
  placed (below).

## Routing the full adders, and their widths

Run not recorded: the searches, sign-offs, simulations and block runs of this section were
committed with the changes they judged (f2ea994 and 2eac332 for xnx8_1's widths, 9b9a555 for
the allcells block with the three adders); their commands and dates are not on record.

- **xnx8_1 at 9 sites (goal 7).** The nine-device cell
  cannot be narrower. Its n devices are the pass pair A-[B]-XN-[A]-B and the inverter
  with the stack, X-[XN]-VGND-[B]-N-[A]-X; no n device joins the two, so the n diffusion
  graph has two components and needs two runs. Between runs difftap.3 costs two empty gate
  pitches (one run ends on a contact, the next starts two gate columns on), so the n row
  takes 2 + 2 + 3 = 7 gate columns, 15 columns, 9 sites (a site is two columns; the cell
  is columns + 3 halves of a column pitch wide). 7 sites is 11 columns, five gate columns.
  A circuit that fits five gate columns was tried: ha_1's ten-device module (inverter
  AN = !A, X and XN each selected from A, AN, B), whose n and p graphs are each one path
  with the same gate order B A AN B A. At 7 sites it did not route: every signal net
  joins n and p terminals, li1 cannot cross the row of gate contacts between two gate
  contacts (a 0.17 um li1 wire with li.3 on both sides needs 0.51 um between the pads;
  adjacent pads leave 0.31 um), so
  five nets (A, B, AN, X, XN, with X and XN crossing over) need met1 through the row, and
  120 random orders and cost settings found none. With one empty gate column at the left
  (8 sites) it routes at default costs and signs off (Magic `drc(full)` 0 and the kit deck
  0 between taps and in the array, LVS unique, abutment screen 0), but misses ss -40 C:
  at A = B = 0, XN rises only through two hvt pfets in series (AN's inverter pfet and the
  pass pfet gated by B). Into 181 fF after A falls, its transition ended 16.7 ns after
  the input edge, against the 13.9 ns window (ngspice on the C extraction). Widening both
  pfets to 0.80 um (12.7 ns) or giving the AN inverter a second finger at the right end
  (1.28 um, 11.6 ns, still 8 sites) fixed the timing in simulation, but neither layout
  routed: the wider pfets' contact stacks reach into the li1 lane above the gate row
  (0.75 / 0.80 um tried under five cost settings and a random search). So xnx8_1 stays
  at 9 sites with its nine devices (now routed by the negotiated router, `met1=10`;
  characterized into `build/` at all nine corners without failure); the eight-site ten-device layout is the nearest
  candidate and needs either a second row of gate contacts in the generator (li1 crossing
  the gate band) or a router that fits the wider pfets (missed: xnx8_1 <= 7 sites).

- **The three full adders route with the negotiated router; the lane count was wrong.**
  The earlier note said that only three lanes cross the gate-contact band (the li1 track
  below the row of gate contacts, the one above it, and met1 over the row), so fa28_1 (A,
  B, CIN, CN in the middle) and fa16_1 (H, HN, CIN, A, B) could not route, and that the
  generator had to add lanes. The placements were not changed, and the negotiated router
  (branch `router`) routes all three: a random search over net orders with
  three cost settings (`met1=0`; `met1=1 share=300 growth=130`; `met1=2 bend=30`) found a
  routing for each in its first few minutes. The maze router had found none in the
  earlier session's few hundred orders, nor in 180 order/cost trials in this session
  (fa16_1 with split transmission-gate columns). The count was of one cut, and the
  negotiated router routes the nets together, not one at a time into it. The scripts are in
  `cells/<cell>/<cell>.route`.
- Each cell signs off: Magic `drc(full)` 0 and the kit deck 0 between taps and in the
  array, LVS unique match, no XOR-equal kit cell (closest: dfxtp_2 for fa28_1, a22o_4 for
  fa16_1, fa_2 for fa28_2), and the abutment screen and pair layouts are clean. The lab
  reference passes the grader's simulation at tt 27 C and ss 125 C: 40 of 40 output
  levels at full swing for each cell.
- The allcells block (`blocks/allcells/run.sh real`, with a tt Liberty of the committed
  cells plus tt characterizations of xnx8_1, ha_1, cplsum_1 and the three adders merged in,
  not committed) passes with fa16_1, fa28_1 and fa28_2 placed before tgmaj_1: route DRC 0,
  Magic `drc(full)` 0, kit deck 0, LVS unique, 54.3 s in all; the damaged run is rejected
  as required. The first fa16_1 routing (`met1=2`) failed there: the detailed router
  spent 463 s and left one met1 short between net `o5_COUT` and the fa16_1 instance at
  its COUT pin, and LVS failed on pin matching. The cell's own met1 left the block router
  no clean way in. Re-routed with `met1=10` (met1 ten times dearer than li1) it signs off
  as before, and the block passes.
- fa16_1 had 15 devices, one fewer than the 16 of "Hybrid-CMOS full adder (DCVSL XOR-XNOR, CPL sum, TG carry)" (section 3), as first drawn; it now has 18, the
  A.B stack on H and a second finger of the H inverter's pfet added for the cold corner (above)
  (missed: fa16_1 of 16 transistors). Every output reaches the rails. H and HN are full swing (the xnx8_1 module with its feedback
  pfet and inverter). SUM passes CIN through a full transmission gate or comes from the
  inverter powered from H and HN. COUT passes CIN or A through full transmission gates.
- fa28_1's COUT inverter has n fingers of 0.42 um, not 0.36 um. Magic extracts a 0.36 um
  nfet as `special_nfet_01v8`, which LVS does not match.
- **fa28_1 at 17 sites, not 16** (missed: fa28_1 worst delay within 5 % of kit fa_1 at no more
  area). Both mirror networks share one gate order, and each
  needs one diffusion run. The networks have four nodes of odd degree: VGND, the carry's
  (A+B) node, SUM and COUT. One Euler path exists only after one of them is made even. Two
  fingers on the COUT inverter do that for one extra gate pitch (31 columns, 17 sites); a
  diffusion break instead costs two pitches (18 sites). With both inverters in two fingers,
  fa28_2 takes 18 sites (33 columns), within its goal: each finger is as wide as fa28_1's
  SUM inverter (n 0.52, p 0.64), so each output has twice that drive.
