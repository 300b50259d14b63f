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
| fa16_1 | 15 (drawn) | 14 (drawn) | <= 16 | - | not delivered: does not route |
| fa28_1 | 28 | 17 (drawn) | <= 16 | - | not delivered: does not route |
| fa28_2 | 28 | 18 (planned) | <= 18 | - | not delivered |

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

## Misses and their cause

- **fa16_1, fa28_1, fa28_2: not routed.** Their symbolic sources place within the goals
  (fa16_1 in 14 sites, 15 devices; fa28_1 in 17 sites, see below). The maze router
  (li1 + met1) found no wiring for either in a few hundred net orders under three cost
  settings each (fa16_1 also with the track router). The cause is capacity at the
  gate-contact band. All gate contacts sit in one li1 row, and li1 cannot cross that row
  between two contacted gate columns (0.31 um between pads, 0.51 um needed), so every
  n-to-p join is a met1 vertical.
  A net reaches its gate contacts along three lanes only: the li1 track below the row,
  the li1 track above it, and met1 over the row itself. A met1 track farther out needs
  stubs, and the row's met1 blocks them. Routing A, B and CIN alone shows this: they take
  exactly those three lanes across the cell. In the middle of fa28_1, four nets need their
  gate contacts (A, B, CIN, CN), besides the S3/T3 and C2/D2 jumpers and the SN join; in
  fa16_1, five do (H, HN, CIN, A, B). A better router (issue 11) cannot add lanes. The
  generator has to: for example a second gate-contact row (possible with narrower devices),
  poly straps that let same-net gates share one contact and free an li1 channel over the
  contact-less gate, or split n/p gate columns for the transmission-gate pairs of fa16_1.
  These sources are not committed.
- **fa28_1 at 17 sites, not 16.** Both mirror networks share one gate order, and each
  needs one diffusion run. The networks have four nodes of odd degree: VGND, the carry's
  (A+B) node, SUM and COUT. One Euler path exists only after one of them is made even. Two
  fingers on the COUT inverter do that for one extra gate pitch (31 columns, 17 sites); a
  diffusion break instead costs two pitches (18 sites). With both inverters in two fingers,
  fa28_2 would take 18 sites (33 columns), within its goal (counted, not drawn).
