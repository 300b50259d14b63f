# M2 adder cells: area, generator capabilities, misses

## Cells

Area against the issue's goals (the kit's sites for the same function), from the committed
LEF; delays are the worst `cell_rise` / `cell_fall` at the datasheet point (input slew
0.122 ns, load 9.52 fF) from a characterization of these cells at tt 27 C 1.80 V and
ss 125 C 1.60 V on the extracted netlist with parasitic C. Every delivered cell signs off
(Magic `drc(full)` and the kit deck between taps and in the abutment array, LVS unique
match, no XOR-equal kit cell) and passes its lab's grader cases, whose simulation runs
every input vector on the R+C extraction at tt 27 C and ss 125 C.

| cell | devices | sites | goal | worst delay tt / ss (ns) | swing |
|---|---|---|---|---|---|
| xnx8_1 | 7 | 7 | <= 7 | 0.35 / 0.92 (B->XN rise / B->X fall) | full at both corners |
| ha_1 | 10 | 9 | <= 10 | 0.42 / 1.15 (B->SUM fall) | full at both corners |
| cplsum_1 | 7 (2 lvt) | 9 | - (7 as the TG version) | 0.40 / 0.82 (CIN->S rise / fall) | full at both corners |
| fa16_1 | 15 | 14 | <= 16 | not characterized yet | full at both corners (grader sim) |
| fa28_1 | 28 (COUT inverter in two fingers) | 17 | <= 16 | not characterized yet | full at both corners (grader sim) |
| fa28_2 | 28 (both inverters in two fingers) | 18 | <= 18 | not characterized yet | full at both corners (grader sim) |

**xnx8_1** makes XN from A and B alone: two pass nfets (B passes A, A passes B) for its 0s,
a pfet stack A.B for its 1 at A = B = 0, and a feedback pfet gated by X that lifts XN from
VDD - Vtn to VDD at A = B = 1; an inverter drives X = !XN. That is seven devices, one
fewer than the eight-transistor module (pass pfets plus an nfet stack for X). The
classic module leaves X at about |Vtp| when A = B = 0. The inverter and the feedback pfet
make both outputs full swing, so no reduced swing had to be stated. The X inverter is
skewed (n 0.65, p 0.50) so that XN's reduced high level switches it early.

**ha_1** is the xnx8_1 module plus three devices for the carry. While A = B, COUT = A, so a
transmission gate (nfet gated by XN, pfet by SUM) passes A. While A != B, an nfet gated by
SUM pulls COUT low. SUM is static. COUT swings rail to rail but is driven by A's driver
through the gate.

**cplsum_1** is now a true CPL sum. An inverter makes the complementary pass variable
CINN, and two nfet_01v8_lvt pass devices selected by H and HN drive PN = !S. An output
inverter drives S, and a pfet gated by S restores PN's high level. Compared with the TG
version it uses 7 devices instead of 8 and is 2 sites wider. It is slower at ss 125 C
(worst 0.82 ns against 0.40 ns): PN rises only through an nfet. The width comes from the
lvtn rules, which the generator keeps inside the cell (below).

The allcells block with the two new cells placed before tgmaj_1 (`cells.txt`) passes
`blocks/allcells/run.sh real` and `damaged`. That run used a tt library with the three
cells' characterization merged in; the committed `lib/` does not have them yet. Two
things showed up on the way:
- With ha_1 last in the chain, its COUT feeds the output buffer. The detailed router then
  reports an antenna violation and cannot insert a diode on the flow's dont_touch net
  (ODB-0373), because our LEF pins carry no ANTENNADIFFAREA. Adding ANTENNAGATEAREA and
  ANTENNADIFFAREA to our LEF fixed that run but set off the same error on an input net in
  the damaged run, so it is left out, and the block keeps tgmaj_1 last.
- A cell whose gate-contact row sits off the library's 1.36 um (xnx8_1 with 0.90 um
  pfets had it at 1.245 um) leaves an NPC neck beside its neighbour (npc.1 in the block).
  On this branch the new cells keep the row at 1.36 um. The abutment rule (issue 10) on
  main now draws a fixed NPC band, which also caps nfets at 0.65 um; the new cells keep
  to that cap (lvt pass nfets 0.50 um).
- When this branch meets main's abutment rule, `Layout::edge_rule_breaks` will reject
  cplsum_1's hvtp. The template band is cut by an inner hole, so its two pieces touch
  the side edges without being the full-width band. The band's profile at each edge is
  unchanged (the hole keeps an hvtp width inside each side), so the rule should accept
  pieces that equal the band within the keep-back of each edge. Without the hole, lvtn.9
  limits lvt nfets to 0.32 um, below the library's 0.36 um.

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

## Routing the full adders, and the misses

- **The three full adders route with the negotiated router; the lane count was wrong.**
  The earlier note said that only three lanes cross the gate-contact band (the li1 track
  below the row of gate contacts, the one above it, and met1 over the row), so fa28_1 (A,
  B, CIN, CN in the middle) and fa16_1 (H, HN, CIN, A, B) could not route, and that the
  generator had to add lanes. The placements were not changed, and the negotiated router
  (branch `router`, issue 11) routes all three: a random search over net orders with
  three cost settings (`met1=0`; `met1=1 share=300 growth=130`; `met1=2 bend=30`) found a
  routing for each in its first few minutes. The maze router had found none in the
  earlier session's few hundred orders, nor in 180 order/cost trials in this session
  (fa16_1 with split transmission-gate columns). The count was of one cut, and the
  negotiated router does not route the nets one at a time into it. The scripts are in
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
- fa16_1 has 15 devices, one fewer than the seed's 16, and no devices were added: every
  output reaches the rails. H and HN are full swing (the xnx8_1 module with its feedback
  pfet and inverter). SUM passes CIN through a full transmission gate or comes from the
  inverter powered from H and HN. COUT passes CIN or A through full transmission gates.
- fa28_1's COUT inverter has n fingers of 0.42 um, not 0.36 um. Magic extracts a 0.36 um
  nfet as `special_nfet_01v8`, which LVS does not match.
- **fa28_1 at 17 sites, not 16.** Both mirror networks share one gate order, and each
  needs one diffusion run. The networks have four nodes of odd degree: VGND, the carry's
  (A+B) node, SUM and COUT. One Euler path exists only after one of them is made even. Two
  fingers on the COUT inverter do that for one extra gate pitch (31 columns, 17 sites); a
  diffusion break instead costs two pitches (18 sites). With both inverters in two fingers,
  fa28_2 takes 18 sites (33 columns), within its goal: each finger is as wide as fa28_1's
  SUM inverter (n 0.52, p 0.64), so each output has twice that drive.
