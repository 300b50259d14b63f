# Sign-off of every cell

Output of `make check` (`gatelabs signoff cells/*`) on 2026-12-16, Magic 8.3.629, KLayout 0.30, netgen 1.5.321
(eight shared cores under load from other jobs; the previous run on this page showed 4-5 s per
DRC stage):

```
cplsum_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 46 same-size kit cells is sky130_fd_sc_hd__a31o_1 (7.247 um2 XOR)
  stage times                  DRC between taps 25.1s, DRC abutment array 18.6s, extract+LVS 1.0s, XOR 0.4s
mux2i_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 43 same-size kit cells is sky130_ef_sc_hd__fill_8 (8.713 um2 XOR)
  stage times                  DRC between taps 22.4s, DRC abutment array 20.3s, extract+LVS 0.9s, XOR 0.7s
tg_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 16 same-size kit cells is sky130_fd_sc_hd__fill_4 (2.782 um2 XOR)
  stage times                  DRC between taps 20.0s, DRC abutment array 18.7s, extract+LVS 1.4s, XOR 0.4s
tgmaj_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 19 same-size kit cells is sky130_fd_sc_hd__or2_0 (4.792 um2 XOR)
  stage times                  DRC between taps 19.8s, DRC abutment array 22.4s, extract+LVS 1.4s, XOR 0.6s
xnx2_1: PASS
  DRC Magic, between taps      clean (0 errors)
  DRC KLayout, between taps    clean (0 errors)
  DRC Magic, abutment array    clean (0 errors)
  DRC KLayout, abutment array  clean (0 errors)
  LVS                          final result: Circuits match uniquely.
  XOR vs kit                   unique: closest of 12 same-size kit cells is sky130_fd_sc_hd__a22o_4 (20.806 um2 XOR)
  stage times                  DRC between taps 19.5s, DRC abutment array 20.6s, extract+LVS 1.6s, XOR 0.3s
checking abutment of 5 cells
abutment: PASS
  screen                       0 of 8940 junctions fail (442 kit cells, 428 with NPC near an edge; edge profiles: hvtp 2, lvtn 1, npc 23, nsdm 5, nwell 7, psdm 19)
    left\right    cplsum_1   mux2i_1      tg_1   tgmaj_1    xnx2_1
    cplsum_1             0         0         0         0         0
    mux2i_1              0         0         0         0         0
    tg_1                 0         0         0         0         0
    tgmaj_1              0         0         0         0         0
    xnx2_1               0         0         0         0         0
    kit junctions failing: cplsum_1 0/1768, mux2i_1 0/1768, tg_1 0/1768, tgmaj_1 0/1768, xnx2_1 0/1768
  pair layout                  25 own pairs, 22 kit cells: 1074 instances in 54 rows, 74.5 x 146.9 um
  DRC Magic, pairs             clean (0 errors)
  DRC KLayout, pairs           clean (0 errors)
  stage times                  screen 4.2s, layout 0.4s, Magic 5.9s, KLayout 10.6s
sign-off: all 5 cells pass, abutment included
```

## Abutment

`gatelabs signoff` ends with the abutment check of all the cells it was given
(`src/signoff/abut.rs`); `tests/signoff_abut.rs` runs it in CI on every cell with a `.sym` in
`cells/`, so a new cell joins by being there.

1. **Screen** (`scripts/signoff/abut_screen.py`, KLayout Python): every framed kit cell of
   `sky130_fd_sc_hd.gds` (442) and every one of our cells shows each side edge, as drawn or
   mirrored, to each side edge of each of our cells; on npc, nsdm, psdm, hvtp, lvtn and nwell
   the merged shapes near the edge get the layer's width and spacing check (npc.1/2 0.27,
   nsd/psd/hvtp/lvtn 0.38, nwell 0.84/1.27); an error counts when the junction makes it.
   4 junctions per pair of cells: 5 x (442 + 5) x 4 = 8940. A taller cell meets a stack of
   the shorter one, flipped every other row (the kit's seven double-height cells are in).
2. **Kit edge profiles**: a side's shapes within a layer's reach of the edge. Distinct kit
   profiles: npc 23, nsdm 5, psdm 19, hvtp 2, lvtn 1 (none), nwell 7. A greedy cover picks
   22 kit cells that show all of them (2 of them double height).
3. **One layout, both decks**: for each cell a, a row `tap | a | b1 | tap | a | b2 | tap ...`
   over every cell b, and `tap | b1 | a | tap | ...` in the flipped row above (25 ordered
   pairs in 10 rows); then for each of the 22 kit cells K a band `tap | C | K | C | tap | ...`
   over all our cells C (single-height bands twice, once flipped): 1074 instances in 54 rows,
   74.5 x 146.9 um. Magic drc(full) and the kit deck (feol, beol, offgrid) run once each on it.

Before the template rule (`tech::EDGE_LAYERS`), the check on the cells as they were (NPC
centred on each cell's gate contacts; its layout then had one pair per row, 94 rows):

```
  screen                       6626 of 8940 junctions fail (442 kit cells, 428 with NPC near an edge; ...)
    left\right    cplsum_1   mux2i_1      tg_1   tgmaj_1    xnx2_1
    cplsum_1             0         0         4         0         0
    mux2i_1              0         0         4         0         0
    tg_1                 4         4         0         4         4
    tgmaj_1              0         0         4         0         0
    xnx2_1               0         0         4         0         0
    kit junctions failing: cplsum_1 1648/1768, mux2i_1 1648/1768, tg_1 2/1768, tgmaj_1 1648/1768, xnx2_1 1648/1768
  DRC Magic, pairs             clean (0 errors)
  DRC KLayout, pairs           242 errors
npc.1 x232 (npc.1 : min. npc width : 0.27um) first at (37.510, 164.375)
npc.2 x10 (npc.2 : min. npc spacing, should be manually merged if less than : 0.27um) first at (40.020, 172.318)
```

(tg_1's two kit failures are npc.2 beside and2_0's left edge; Magic drc(full) does not check
drawn NPC, so only the screen and the kit deck see any of this.) After it: every count above
is zero (the block under `make check` output).

Damaged copies the check must reject (`tests/signoff_abut.rs`):
- mux2i_1 with its NPC put back as a full-width band on its gate contacts (1.175-1.545 um):
  1680 failing junctions (mux2i_1 against every kit cell and every other cell), kit deck
  70 x npc.1 and 2 x npc.2;
- mux2i_1 with an lvtn box 0.05 um from its left edge: screen fails (lvtn space) against
  our cells, not against the kit (which draws no lvtn).

Times (machine shared with other jobs): screen 2.4-4.2 s, layout 0.2-0.4 s, Magic 4.9-7.0 s,
KLayout 5.6-10.6 s per check (up to 8.8 / 15.7 / 17.0 s when the machine was busiest), so
13-25 s per check. `tests/signoff_abut.rs` (clean check, damaged-NPC check, lvtn screen)
took 42.0 s pinned to two cores (`taskset -c 0,1`): that is what it adds to CI. The
screen grows with (our cells) x 442, the pair rows with (our cells)^2 in 2 x (our cells) rows.
