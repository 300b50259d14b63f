# M3: domain-crossing cells (double height, VDDL on met2)

Measured on this machine with the tools of `/work/shared/notes/toolchain.md`. Every number
below comes from a run, none is estimated; not every one was run again on the cells as they
are now. Rerun: the three tables between the `make crossing` markers (run: `taskset -c 4,5 make
crossing`, commit 0821933, the code of 977e881 with only documents changed since, 2026-12-18
13:29-13:31 UTC, PASS, 121 s wall), which wrote them back unchanged from 6b433c8, where they
were first written. Not rerun for this page, each holding for the run it names: the sign-off
table (its run is not named here: run not recorded), the end-of-hold currents in "Why a rest
window", the damaged and diode-load copies' currents, the Liberty ratios at VDDL 1.0 V, the
domains block's timing (0099e2b), its planted faults (2a78b94) and run times, and lsiso_1's
first layout and its fix.

## The double-height template

`src/tech.rs` (`double_height()`), drawn by the generator (`src/layout.rs` with
`src/domain.rs`): site `gatelabs_dbl`, 0.46 x 5.44 um (the cell LEF defines the SITE, so
OpenROAD reads it with the kit's tech LEF: `findMaster` gives 7360 x 5440, site
`gatelabs_dbl`). VGND met1 rails (0.48 um) at y = 0 and 5.44, VPWR on the shared middle
rail at 2.72; the lower row is the unithd row, the upper one its mirror. The middle rail
has no full-width li1 strip: supply contacts beside it get li1 stubs and an mcon, so
signals cross it on li1 between them.

VDDL is never on a met1 rail: a full-width met2 strip at y = 4.08 um (0.48 um wide) with a
via drop (mcon, 0.32 um met1 pad, via, met2 riser) onto every VDDL contact. A pfet on a
VDDL contact gets its own nwell island: 1.27 um (nwell.2a) from the VPB wells and from the
cell edges (a neighbour's nwell reaches 0.19 um in), 0.18 um around its diffusion, tapped
by an n+ tap in the other row's p zone (nsdm from the tap to that row's nsdm band, psdm
cut around it, no hvtp over the tap's half). The island cuts the VPB wells off from the
kit tap cells, so each VPB piece gets a VPWR tap as well (its body pin is then VPWR: these
cells have no VPB pin). LEF: `SITE gatelabs_dbl`, VDDL as a `USE POWER` pin on met2 (with
the island on nwell).

## Cells and sign-off

`gatelabs signoff cells/<cell>` (Magic drc(full) and the kit KLayout deck with
feol/beol/offgrid; LVS with netgen; XOR against the kit). Double-height cells are checked
in three placements: between stacks of kit tap cells, in the two-row abutment array (rows
flipped, copies mirrored), and between a single-height kit row below (flipped, sharing the
bottom VGND rail: inv_1, nand2_1, nor2_1, buf_1, a21oi_1) and one above.

Run not recorded: the `gatelabs signoff` runs behind this table; their commit and date are not on
record. docs/signoff.md is a later `make check` of all sixteen cells (ba62825, 2026-12-18), with
the DRC, LVS and XOR results of the cells as they are now (its XOR for lsup_1: no kit cell of its
size).

| cell | function | size (um) | Magic / KLayout, 3 placements | LVS | XOR |
|---|---|---|---|---|---|
| lsup_1 | X = A, A from VDDL | 7.36 x 5.44 | 0 / 0 in each | unique, VDDL its own pin | closest kit cell lpflow_lsbuf_lh_isowell_4, 34.0 um2 XOR |
| lsup_2 | lsup_1 with a two-finger output inverter | 7.82 x 5.44 | 0 / 0 in each | unique | no kit cell of this size |
| isolo_1 | X = A & !SLEEP | 2.30 x 5.44 | 0 / 0 in each | unique | no kit cell of this size |
| isohi_1 | X = A \| SLEEP | 2.30 x 5.44 | 0 / 0 in each | unique | no kit cell of this size |
| lsdn_1 | X = A, A from VPWR, X in VDDL | 5.06 x 5.44 | 0 / 0 in each | unique | no kit cell of this size |
| lsiso_1 | X = A & !SLEEP, A from VDDL, SLEEP on VPWR | 7.82 x 5.44 | 0 / 0 in each | unique | no kit cell of this size |

Checks shown to bite (tests/integration/m3_lsup.rs): the lsup_1 layout against a reference whose input
inverter runs on VPWR does not match (VDDL is told apart); a poly strip just below the
cell edge, which meets nothing between taps (KLayout clean there), fails both decks beside
the kit rows; narrowed input nfets fail the contention sweep.

Routing: every M3 cell's script says `router negotiated` (they used `maze` before).
isohi_1, isolo_1 and lsdn_1 come out byte-identical; lsup_1, lsup_2 and lsiso_1 were
re-routed (a few li1/met1 jogs move), signed off again (Magic 0 / kit deck 0 in all three
placements, LVS unique, abutment screen 0 of 7136 junctions with ha_1), re-characterized at
the nine corners, and the crossing tables below re-run on them.

## Swing, flip time and static current

`make crossing` (`gatelabs crossing cells/lsup_1 cells/lsup_2 cells/lsiso_1 cells/lsdn_1
--kit sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 --report docs/m3.md`, `src/crossing.rs`)
writes the three crossing tables of this document between their markers, replacing what
stood there. Our cells run on their extracted netlist with R and C (Magic extresist), the kit
cell on its schematic CDL (the kit's extracted SPICE of this cell leaves part of its ground
unnamed). VPWR (VDDH) 1.8 V at every corner, 5 fF on X, A a 20 ps step from 0 to its
domain's supply (VDDL for the up-shifters, VDDH for lsdn_1) and back; lsiso_1 holds SLEEP
at 0. Each level of A lasts 60 ns: a 30 ns hold, then a 30 ns rest window. Rise: A 50 % to
X 90 % of X's supply (VDDH, or VDDL for lsdn_1); fall: A 50 % to X 10 %. X is judged at the
end of each hold. Static current: the average over the last nanosecond of each rest window,
per supply; the larger of the two levels' is reported. One ngspice session (one thread) per
process, each in its own run folder, 45 points a cell (values: src/crossing.rs, `Sweep::full`,
`SWING_HIGH`, `SWING_LOW`, `STATIC_WINDOW_NS`).

Pass rule: at every point X flips both ways inside the hold and ends it at >= 90 % / <= 10 %
of its supply; in the grader's `contention` check the static current must also stay within
the lab's limit (below) (values: src/crossing.rs; src/grade/checks/contention.rs).

Why a rest window: measured at the end of the hold instead, as the check first did, lsdn_1's
worst "static" current was 108.55 nA at ss -40 C, VDDL 1.0 V, where X takes 27.4 ns of the
30 ns hold to rise and stood at 0.951 V of 1.0 V when the hold ended: that was the current
still charging X, and the lab's limit, ten times it (1086 nA), was loose. At the end of the
rest window the same point draws 0.00 nA (the table below). With a rest window four times as
long (120 ns) no static current of the four references moved by more than 0.0005 nA;
tests/integration/m3_lsup.rs checks that for lsdn_1 at every point (within 0.01 nA), and that
without a rest window the same comparison fails at ss -40 C, VDDL 1.0 V. The kit cell's
largest current at the hold's end was a transition current too (18.2 nA from VDDL at ss
-40 C, VDDL 1.0 V, after its 23.5 ns fall); at rest its largest is leakage at ff 125 C (run not
recorded: the sweep of the check that measured at the end of the hold, and the sweep with the
120 ns rest window; their commands, commits and dates are not on record).

Run: `taskset -c 4,5 make crossing`, commit 0821933 (the code of 977e881), 2026-12-18
13:29-13:31 UTC, PASS, 121 s wall: the three tables between its markers (the two below and the
limits under "Labs"), written back unchanged from 6b433c8.

<!-- crossing summary: begin (make crossing) -->
| cell | netlist | points that pass | worst flip (ps) | at | X at the end of the holds: lowest high / highest low (of its supply) | worst static current (nA) | at |
|---|---|---|---|---|---|---|---|
| lsup_1 | extracted, R and C | 45 of 45 | 21164 | ss  -40 C VDDL 1.0 V | 1.000 / 0.000 | 1.09 | ff  125 C VDDL 1.8 V |
| lsup_2 | extracted, R and C | 45 of 45 | 20760 | ss  -40 C VDDL 1.0 V | 1.000 / 0.000 | 1.80 | ff  125 C VDDL 1.8 V |
| lsiso_1 | extracted, R and C | 45 of 45 | 21138 | ss  -40 C VDDL 1.0 V | 1.000 / 0.000 | 1.09 | ff  125 C VDDL 1.8 V |
| lsdn_1 | extracted, R and C | 45 of 45 | 27353 | ss  -40 C VDDL 1.0 V | 0.951 / 0.000 | 0.84 | ff  125 C VDDL 1.8 V |
| kit lpflow_lsbuf_lh_isowell_4 | kit schematic (CDL) | 45 of 45 | 23502 | ss  -40 C VDDL 1.0 V | 1.000 / 0.000 | 4.11 | ff  125 C VDDL 1.6 V |
<!-- crossing summary: end -->

The slowest flips are all at ss -40 C with VDDL 1.0 V. In the up-shifters it is the falling
edge, AB rising: the VDDL inverter's hvt pfet sees only 1.0 V of gate drive (as the kit's
does). In lsdn_1 it is X rising: the second inverter's hvt pfet on VDDL = 1.0 V. From VDDL
1.2 V up every flip is much faster (the table below). The largest static currents are
leakage at ff 125 C.

<!-- crossing points: begin (make crossing) -->
| process | T (C) | VDDL (V) | lsup_1 rise / fall (ps) | lsup_1 static VDDH / VDDL (nA) | lsup_2 rise / fall (ps) | lsup_2 static VDDH / VDDL (nA) | lsiso_1 rise / fall (ps) | lsiso_1 static VDDH / VDDL (nA) | lsdn_1 rise / fall (ps) | lsdn_1 static VDDH / VDDL (nA) | kit lpflow_lsbuf_lh_isowell_4 rise / fall (ps) | kit lpflow_lsbuf_lh_isowell_4 static VDDH / VDDL (nA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | -40 | 1.0 | 1173 / 21164 | 0.01 / 0.00 | 1346 / 20760 | 0.01 / 0.00 | 1378 / 21138 | 0.01 / 0.00 | 27353 / 13557 | 0.00 / 0.00 | 295 / 23502 | 0.03 / 0.00 |
| ss | -40 | 1.2 | 294 / 1120 | 0.01 / 0.00 | 238 / 1149 | 0.01 / 0.00 | 521 / 1130 | 0.01 / 0.00 | 1382 / 847 | 0.00 / 0.00 | 235 / 1001 | 0.02 / 0.00 |
| ss | -40 | 1.4 | 254 / 527 | 0.01 / 0.00 | 183 / 559 | 0.01 / 0.00 | 484 / 536 | 0.01 / 0.00 | 434 / 317 | 0.00 / 0.00 | 229 / 392 | 0.02 / 0.00 |
| ss | -40 | 1.6 | 241 / 423 | 0.01 / 0.00 | 165 / 455 | 0.01 / 0.00 | 472 / 433 | 0.01 / 0.00 | 263 / 204 | 0.00 / 0.00 | 226 / 289 | 0.02 / 0.00 |
| ss | -40 | 1.8 | 234 / 387 | 0.01 / 0.00 | 157 / 420 | 0.01 / 0.00 | 466 / 397 | 0.01 / 0.00 | 203 / 157 | 0.00 / 0.00 | 224 / 253 | 0.02 / 0.00 |
| ss | 27 | 1.0 | 604 / 2659 | 0.01 / 0.00 | 645 / 2654 | 0.01 / 0.00 | 799 / 2666 | 0.01 / 0.00 | 2959 / 2016 | 0.00 / 0.00 | 282 / 2891 | 0.02 / 0.00 |
| ss | 27 | 1.2 | 280 / 706 | 0.01 / 0.00 | 229 / 732 | 0.01 / 0.00 | 490 / 715 | 0.01 / 0.00 | 657 / 529 | 0.00 / 0.00 | 238 / 562 | 0.02 / 0.00 |
| ss | 27 | 1.4 | 243 / 483 | 0.01 / 0.00 | 179 / 510 | 0.01 / 0.00 | 455 / 492 | 0.01 / 0.00 | 339 / 289 | 0.00 / 0.00 | 231 / 333 | 0.02 / 0.00 |
| ss | 27 | 1.6 | 230 / 417 | 0.01 / 0.00 | 161 / 445 | 0.01 / 0.00 | 443 / 427 | 0.01 / 0.00 | 241 / 205 | 0.00 / 0.00 | 227 / 269 | 0.02 / 0.00 |
| ss | 27 | 1.8 | 223 / 391 | 0.01 / 0.00 | 152 / 419 | 0.01 / 0.00 | 437 / 401 | 0.01 / 0.00 | 199 / 165 | 0.00 / 0.00 | 225 / 242 | 0.02 / 0.00 |
| ss | 125 | 1.0 | 442 / 1004 | 0.07 / 0.02 | 450 / 1020 | 0.08 / 0.02 | 622 / 1014 | 0.08 / 0.02 | 779 / 856 | 0.00 / 0.02 | 277 / 892 | 0.11 / 0.00 |
| ss | 125 | 1.2 | 264 / 557 | 0.07 / 0.02 | 219 / 577 | 0.08 / 0.02 | 456 / 568 | 0.08 / 0.02 | 398 / 415 | 0.00 / 0.03 | 243 / 395 | 0.11 / 0.00 |
| ss | 125 | 1.4 | 231 / 453 | 0.07 / 0.02 | 174 / 473 | 0.08 / 0.02 | 425 / 463 | 0.08 / 0.02 | 276 / 275 | 0.00 / 0.03 | 234 / 290 | 0.11 / 0.00 |
| ss | 125 | 1.6 | 218 / 412 | 0.07 / 0.02 | 157 / 433 | 0.08 / 0.02 | 414 / 422 | 0.08 / 0.02 | 222 / 212 | 0.00 / 0.03 | 231 / 249 | 0.11 / 0.00 |
| ss | 125 | 1.8 | 211 / 392 | 0.07 / 0.02 | 148 / 413 | 0.08 / 0.02 | 408 / 403 | 0.08 / 0.02 | 194 / 177 | 0.00 / 0.03 | 229 / 229 | 0.11 / 0.01 |
| tt | -40 | 1.0 | 486 / 5254 | 0.01 / 0.00 | 509 / 5237 | 0.01 / 0.00 | 655 / 5259 | 0.01 / 0.00 | 6820 / 3468 | 0.00 / 0.00 | 214 / 5512 | 0.03 / 0.00 |
| tt | -40 | 1.2 | 237 / 672 | 0.01 / 0.00 | 189 / 694 | 0.01 / 0.00 | 418 / 680 | 0.01 / 0.00 | 727 / 467 | 0.00 / 0.00 | 192 / 573 | 0.03 / 0.00 |
| tt | -40 | 1.4 | 209 / 403 | 0.01 / 0.00 | 151 / 428 | 0.01 / 0.00 | 393 / 411 | 0.01 / 0.00 | 313 / 228 | -0.00 / 0.00 | 188 / 295 | 0.03 / 0.00 |
| tt | -40 | 1.6 | 199 / 340 | 0.01 / 0.00 | 138 / 364 | 0.01 / 0.00 | 384 / 347 | 0.01 / 0.00 | 211 / 159 | 0.00 / 0.00 | 185 / 232 | 0.03 / 0.00 |
| tt | -40 | 1.8 | 195 / 315 | 0.01 / 0.00 | 132 / 341 | 0.01 / 0.00 | 380 / 323 | 0.01 / 0.00 | 171 / 128 | 0.00 / 0.01 | 185 / 207 | 0.03 / 0.00 |
| tt | 27 | 1.0 | 393 / 1263 | 0.01 / 0.00 | 400 / 1275 | 0.01 / 0.00 | 552 / 1270 | 0.01 / 0.00 | 1266 / 912 | 0.00 / 0.00 | 213 / 1196 | 0.03 / 0.00 |
| tt | 27 | 1.2 | 228 / 502 | 0.01 / 0.00 | 185 / 522 | 0.01 / 0.00 | 396 / 511 | 0.01 / 0.00 | 428 / 343 | 0.00 / 0.00 | 193 / 391 | 0.03 / 0.00 |
| tt | 27 | 1.4 | 201 / 375 | 0.01 / 0.00 | 149 / 395 | 0.01 / 0.00 | 372 / 383 | 0.01 / 0.00 | 256 / 212 | 0.00 / 0.00 | 189 / 261 | 0.03 / 0.00 |
| tt | 27 | 1.6 | 191 / 332 | 0.01 / 0.00 | 135 / 352 | 0.01 / 0.00 | 363 / 340 | 0.01 / 0.00 | 194 / 160 | 0.00 / 0.00 | 187 / 218 | 0.03 / 0.00 |
| tt | 27 | 1.8 | 186 / 313 | 0.01 / 0.00 | 128 / 333 | 0.01 / 0.00 | 358 / 321 | 0.01 / 0.00 | 165 / 133 | 0.00 / 0.01 | 185 / 199 | 0.03 / 0.00 |
| tt | 125 | 1.0 | 332 / 682 | 0.13 / 0.03 | 328 / 695 | 0.16 / 0.03 | 480 / 691 | 0.14 / 0.03 | 494 / 515 | 0.00 / 0.04 | 214 / 559 | 0.31 / 0.02 |
| tt | 125 | 1.2 | 219 / 425 | 0.13 / 0.04 | 180 / 439 | 0.16 / 0.04 | 375 / 434 | 0.14 / 0.04 | 294 / 289 | 0.00 / 0.05 | 197 / 304 | 0.31 / 0.02 |
| tt | 125 | 1.4 | 194 / 355 | 0.13 / 0.04 | 147 / 370 | 0.16 / 0.04 | 353 / 364 | 0.14 / 0.04 | 218 / 205 | 0.00 / 0.05 | 193 / 235 | 0.31 / 0.03 |
| tt | 125 | 1.6 | 184 / 326 | 0.13 / 0.04 | 133 / 340 | 0.16 / 0.04 | 344 / 334 | 0.14 / 0.04 | 181 / 164 | 0.00 / 0.06 | 191 / 206 | 0.31 / 0.03 |
| tt | 125 | 1.8 | 179 / 311 | 0.13 / 0.05 | 126 / 325 | 0.16 / 0.05 | 339 / 320 | 0.14 / 0.05 | 161 / 141 | 0.00 / 0.07 | 191 / 192 | 0.31 / 0.04 |
| ff | -40 | 1.0 | 298 / 1583 | 0.01 / 0.00 | 285 / 1598 | 0.01 / 0.00 | 440 / 1589 | 0.01 / 0.00 | 1909 / 1069 | 0.00 / 0.00 | 171 / 1536 | 0.03 / 0.00 |
| ff | -40 | 1.2 | 198 / 446 | 0.01 / 0.00 | 153 / 464 | 0.01 / 0.00 | 347 / 453 | 0.01 / 0.00 | 436 / 293 | 0.00 / 0.00 | 162 / 368 | 0.03 / 0.00 |
| ff | -40 | 1.4 | 180 / 315 | 0.01 / 0.00 | 129 / 333 | 0.01 / 0.00 | 331 / 322 | 0.01 / 0.00 | 241 / 173 | -0.00 / 0.00 | 160 / 234 | 0.03 / 0.00 |
| ff | -40 | 1.6 | 173 / 275 | 0.01 / 0.00 | 119 / 294 | 0.01 / 0.00 | 324 / 282 | 0.01 / 0.00 | 178 / 130 | -0.00 / 0.00 | 159 / 194 | 0.03 / 0.00 |
| ff | -40 | 1.8 | 169 / 259 | 0.01 / 0.00 | 114 / 278 | 0.01 / 0.00 | 321 / 265 | 0.01 / 0.00 | 151 / 108 | 0.00 / 0.01 | 158 / 176 | 0.03 / 0.01 |
| ff | 27 | 1.0 | 272 / 704 | 0.01 / 0.00 | 257 / 718 | 0.02 / 0.00 | 404 / 710 | 0.01 / 0.00 | 652 / 503 | 0.00 / 0.00 | 173 / 608 | 0.04 / 0.00 |
| ff | 27 | 1.2 | 192 / 376 | 0.01 / 0.00 | 151 / 391 | 0.02 / 0.00 | 331 / 383 | 0.01 / 0.00 | 308 / 246 | 0.00 / 0.00 | 164 / 290 | 0.04 / 0.00 |
| ff | 27 | 1.4 | 175 / 301 | 0.01 / 0.00 | 127 / 316 | 0.02 / 0.00 | 315 / 308 | 0.01 / 0.00 | 210 / 168 | 0.00 / 0.00 | 162 / 215 | 0.03 / 0.00 |
| ff | 27 | 1.6 | 168 / 272 | 0.01 / 0.00 | 118 / 288 | 0.02 / 0.00 | 308 / 279 | 0.01 / 0.00 | 168 / 132 | 0.00 / 0.00 | 161 / 187 | 0.04 / 0.00 |
| ff | 27 | 1.8 | 164 / 259 | 0.01 / 0.00 | 112 / 274 | 0.02 / 0.00 | 305 / 265 | 0.01 / 0.00 | 147 / 113 | 0.00 / 0.01 | 161 / 173 | 0.03 / 0.01 |
| ff | 125 | 1.0 | 254 / 491 | 1.09 / 0.26 | 236 / 503 | 1.80 / 0.26 | 378 / 497 | 1.09 / 0.26 | 359 / 359 | 0.00 / 0.30 | 182 / 388 | 4.11 / 0.24 |
| ff | 125 | 1.2 | 191 / 342 | 1.09 / 0.34 | 152 / 354 | 1.80 / 0.34 | 320 / 350 | 1.09 / 0.34 | 244 / 225 | 0.00 / 0.39 | 173 / 254 | 4.11 / 0.33 |
| ff | 125 | 1.4 | 175 / 295 | 1.09 / 0.45 | 129 / 307 | 1.80 / 0.45 | 305 / 302 | 1.09 / 0.45 | 193 / 169 | 0.00 / 0.50 | 172 / 210 | 4.11 / 0.44 |
| ff | 125 | 1.6 | 168 / 274 | 1.09 / 0.59 | 119 / 285 | 1.80 / 0.59 | 299 / 281 | 1.09 / 0.59 | 166 / 140 | 0.00 / 0.65 | 170 / 190 | 4.11 / 0.57 |
| ff | 125 | 1.8 | 164 / 263 | 1.09 / 0.76 | 114 / 274 | 1.80 / 0.76 | 295 / 270 | 1.09 / 0.76 | 151 / 122 | 0.00 / 0.84 | 170 / 178 | 4.11 / 0.75 |
<!-- crossing points: end -->

The damaged copy (tests/integration/m3_lsup.rs, and the grader case `weak_pulldown`): the input nfets
narrowed from 0.65 to 0.42 um. It never flips at ss -40 C and ss 27 C with VDDL 1.0 V
(at ss 27 C it sits between the rails drawing 31 uA from VDDH; run not recorded: the sweep of the
damaged copy, its command, commit and date not on record): the check fails. It still
passes the grader's two-corner simulation, which grades ss at VPWR 1.6 V.

## Labs

`labs/<cell>/` (lab.toml, skeleton.sym, skeleton.route, README.md) for all six: lsup_1,
lsup_2, lsdn_1, lsiso_1, isolo_1 and isohi_1; grader cases in `tests/cases/<cell>/cases.toml`, run by
`tests/integration/grade_cases.rs`. Grader additions: `low_supply_volts` in lab.toml (VDDL driven at
that voltage, inputs swing to it; 1.0 V for the shifters; with `down_shifter` the inputs
swing to VPWR and the outputs are judged against VDDL; `high_inputs` keeps an isolation
enable on VPWR; `static_current_limit_na`, required of every shifter lab, caps the
static current at rest at every sweep point), DRC beside kit rows for
double-height submissions, and a `contention` check (the sweep above; other labs pass it
with "not a level shifter").

Static-current limits: each shifter lab's `static_current_limit_na` is ten times its
reference's worst static current at rest over the 45 points, rounded up to a whole nA.
`make crossing` writes this table from its sweep and fails if a lab.toml is off that rule.

Run: `taskset -c 4,5 make crossing`, commit 0821933 (the code of 977e881), 2026-12-18
13:29-13:31 UTC, PASS: the limits table below; the figures after it name their runs.

<!-- crossing limits: begin (make crossing) -->
| lab | reference's worst (nA) | at | ten times that, rounded up (nA) | limit in lab.toml (nA) |
|---|---|---|---|---|
| lsup_1 | 1.09 | ff  125 C VDDL 1.8 V | 11 | 11 |
| lsup_2 | 1.80 | ff  125 C VDDL 1.8 V | 18 | 18 |
| lsiso_1 | 1.09 | ff  125 C VDDL 1.8 V | 11 | 11 |
| lsdn_1 | 0.84 | ff  125 C VDDL 1.8 V | 9 | 9 |
<!-- crossing limits: end -->

lsup_1 with its cross-coupled loads drawn diode-connected (grader case `diode_loads`)
flips with full swing everywhere but draws 28-63 uA at rest (run not recorded: the sweep of that
case, its command, commit and date not on record): it passed contention before the limit and
fails it now.

- lsup_1: reference passes all 8 checks; `vddl_via_cut` (the via onto the VDDL pfet's
  source removed) fails lvs and contention (its 2 ns-vector simulation still passes: the
  floating source holds charge; values: src/grade/sim.rs, `HOLD_NS`); `weak_pulldown` fails lvs (widths) and contention;
  the skeleton (device list, empty strips) fails build and scores 0, with or without
  `router negotiated` added.
- isolo_1: the planted M3 fault `swapped_enable` (data and isolation enable swapped,
  X = SLEEP & !A) fails lvs (`pin: layout SLEEP vs reference A`) and sim (4 of 8 levels).
- lsup_2, lsdn_1, lsiso_1, isohi_1: reference passes; the skeleton fails build and scores 0.

## Liberty

`make temps` writes every cell at the nine corners. Level shifters (a VDDL pin) carry, as
the kit writes them for lpflow_lsbuf: `voltage_map ("VDDL", ...)`, `is_level_shifter`,
`level_shifter_type` (`"LH"`, or `"HL"` for lsdn_1, whose input then relates to VPWR and
output to VDDL), `pg_pin ("VDDL")` primary_power, `std_cell_main_rail` on
VPWR, and on the input `input_signal_level : "VDDL"`, `level_shifter_data_pin`,
`related_power_pin : "VDDL"`; the output's `power_down_function` includes `!VDDL`.
Isolation cells (an input named SLEEP, like the kit's lpflow_inputiso cells):
`is_isolation_cell`, `isolation_cell_enable_pin` on SLEEP, `isolation_cell_data_pin` on A;
lsiso_1 carries both sets, its SLEEP relating to VPWR.
Each shifter is characterized at every VDDL of the sweep above that the corner's VPWR allows
(1.0-1.8 V at tt and ff, 1.0-1.6 V at ss), one library per corner and VDDL,
`cells/<cell>/<cell>__<corner>_vddl<volts>.lib`, with `voltage_map ("VDDL", <volts>)`, the
inputs of the VDDL domain driven from 0 to VDDL and every threshold at its own pin's supply
(docs/liberty.md, "Level shifters: one library per VDDL"). Before these per-VDDL libraries a
shifter was characterized at VDDL = VPWR only, like the kit (LOWLVPWR = 1.8 V in its tt library): at tt, the smallest
slew and load, lsup_1's delays at VDDL 1.0 V are 4.9 (rise) and 5.6 (fall) times those at 1.8 V
(run not recorded: the libraries the ratios were read from, and when, are not on record). OpenSTA reads
every file (tests/integration/views_libs.rs).

## Placement in context

`make domains` (`blocks/domains/run.sh`, in `make test`): the M3 cells among kit cells in one
ORFS (sky130hd) block, `blocks/domains/domains.v`. Kit cells drive every input of the M3 cells and
read every output: `buf_1` -> lsdn_1 -> the VDDL-domain net `a_l` -> lsup_1, lsup_2 (and lsiso_1)
-> `nand2_1` / `buf_2`; `sleep` through a `buf_1` to the SLEEP pins; `inv_1` -> isolo_1 -> `inv_1`;
lsup_1 -> isohi_1 -> `buf_1`. VDDL is its own supply net and block pin, never VPWR.

Run: `blocks/domains/run.sh test`, commit 0099e2b, 2026-12-18, PASS in 68 s pinned to two cores:
the routed block timed with each library in the table below and the figures around it; the
max_capacitance values are the libraries' (cells/lsdn_1/). The runs after the table name theirs.

The block's VDDL domain runs at 1.2 V (`flow.py --vddl`, default 1.2): ORFS and OpenSTA read
`build/lib/gatelabs__tt_027C_1v80_vddl1v20.lib`, and OpenSTA times the routed block with the
SPEF from OpenRCX (`timing.rpt` in the work folder; the check needs its report and wns >= 0).
1.2 V is the lowest VDDL of the five at which lsdn_1 can drive `a_l` (three up-shifter inputs
and wire, 0.019 pF routed) within its max_capacitance at tt: 0.041 pF at 1.2 V, 0.0114 pF at
1.0 V. Before, the block read the library of VDDL = VPWR. The same routed block (`run.sh test`
on 0099e2b, 2026-12-18, PASS in 68 s pinned to two cores) timed with each library, worst path:

| our Liberty | worst path (max) | lsdn_1 A->X | a_l slew | lsup_1 A->X | arrival | max slew / cap violations |
|---|---|---|---|---|---|---|
| gatelabs__tt_027C_1v80 of f0039af (VDDL = VPWR) | in_a fall -> lsdn_1 -> lsup_1 -> isohi_1 -> out_hi | 0.179 ns | 0.141 ns | 0.326 ns | 0.901 ns | none |
| gatelabs__tt_027C_1v80_vddl1v80 | the same | 0.179 ns | 0.141 ns | 0.326 ns | 0.901 ns | none |
| gatelabs__tt_027C_1v80_vddl1v20 (the block's) | in_a rise -> lsdn_1 -> lsup_1 -> isohi_1 -> out_hi | 0.579 ns | 0.691 ns | 0.559 ns | 1.521 ns | none |
| gatelabs__tt_027C_1v80_vddl1v00 | in_a rise, the same cells | 1.726 ns | 2.285 ns | 2.036 ns | 4.147 ns | a_l slew 2.28 ns > 1.5 at lsdn_1 X and the three inputs; lsdn_1 X load 0.018 pF > max_capacitance 0.0114 pF |

The min path (in_b -> inv_1 -> isolo_1 -> inv_1 -> out_lo, 0.263 ns) crosses no domain and is the
same with every library.

Placement, as run (`blocks/domains/vddl_band.tcl` says the same beside the code):

- OpenROAD's detailed placer takes the double-height SITE. `initialize_floorplan` with the cells'
  LEFs adds rows of `gatelabs_dbl` beside the `unithd` ones ("Added 8 rows of 131 site
  gatelabs_dbl"), global placement spreads the double-height cells with the kit cells, and
  `detailed_placement` legalizes them on the mixed rows (no failures, check_placement clean).
  isolo_1 and isohi_1 are placed by it alone (in the CI run at (33.58, 16.32) flipped and
  (42.78, 21.76) um).
- Its fence does not: a `gatelabs_dbl` cell in a region (dbRegion with a dbGroup, INCLUSIVE or
  EXCLUSIVE, the box exactly one double row or one unithd row larger) fails `DPL-0008 Region
  placement check failed` wherever the placer puts it, while a unithd cell in the same region
  passes (tried with openroad directly on these LEFs). Global placement with the region set
  diverged there (`GPL-0305`).
- Left alone, the placer put two of the four VDDL cells in other double rows (each at its nearest
  free spot), so their met2 VDDL strips were on three different y. The VDDL cells (lsdn_1, lsup_1,
  lsup_2, lsiso_1) are therefore put by script, before detailed placement, into the free spans
  between the kit taps of the R0 double row nearest the core's middle, in global-placement order
  (at their global x if they fit so, else packed from the left, as in the CI run, where global
  placement had them all near x 30-33 um); `detailed_placement` then
  legalizes every cell (these were legal and stayed), and they are fixed for the later stages.
  The VDDL strap is one met2 special wire over their strips (the cells' own full-width VDDL strip
  at 3.84-4.32 um) from the die's left edge, where the block pin VDDL sits on met2.
- pdngen lays its met1 followpins by row orientation; with the `gatelabs_dbl` rows present it put
  VPWR on rails that are VGND of the unithd rows (first run: PSM "Check connectivity failed on
  VSS", VDD followpins at y 16.32 and 48.96 um; with every double row turned R0, every rail became
  VDD). The double rows carry no rail of their own, so they are taken out around `pdngen`
  (PRE_PDN / POST_PDN hooks) and are back for placement.

Sign-off of `6_final.gds` (the CI run, without lsiso_1, see below): router DRC 0, Magic drc(full)
0, kit KLayout deck (feol, beol, offgrid) 0, netgen `Circuits match uniquely` against OpenROAD's
powered netlist with our cells' CDLs and the kit SPICE; VDDL is a port and a net of its own on
both sides (3 of 3 VDDL pins on net VDDL).

Planted faults: the flow plants none and judges what it is given. Its four faults are
files under `tests/faults/` with entries in `tests/faults/faults.toml` (section blocks/domains);
`tests/faults/run.py` plants each in a copy and runs the flow on it. Three target a copy of a
finished `run.sh test` run (`from`: `build/blocks/domains/test`) and are judged together, with no
ORFS run, by the flow's entries that run one check alone on a given file (`--judge-signoff DIR`:
Magic, the kit deck and LVS of `DIR/6_final.gds` against the powered netlist from
`DIR/6_final.odb`, the full run's sign-off code; `--judge-def FILE`: placement and VDDL strap;
`--judge-pwr FILE`: the VDDL-net check). The LEF pin needs a run of its own (ORFS routes the copy).

Run: `.venv/bin/python tests/faults/run.py domains-lef domains-routed --nproc 2`, commit 2a78b94,
2026-12-18, pinned to two cores (`taskset -c 6,7`), after `run.sh test` there: RESULT: PASS in 61 s
(domains-lef 51 s, domains-routed 9 s), each fault caught by its check:

- domains-vddl-short (`domains_vddl_short.py`, KLayout, on `6_final.gds`): the VDDL strap shorted
  to the VPWR rail under it (a met2 riser and a via1, x 5.45-5.75 um). Magic 0 and the kit deck 0
  (a clean short); netgen lvs `Top level cell failed pin matching`, no layout match for VDDL
  (netgen's `(no matching net) | Net: VDDL`), which the fault's entry requires;
- domains-placement-lsiso-up (`domains_lsiso_up_def.py`, on `6_final.def`): u_lsiso one double row
  up; placement "VDDL cells on several rows: ... u_lsiso y 38.08";
- domains-vddl-net-lsdn-on-vdd (`domains_vddl_pin_on_vdd.diff`, on `signoff/top_pwr.v`): u_lsdn's
  VDDL pin on VDD; vddl net "3 of 4 VDDL pins on net VDDL ...; u_lsdn on VDD";
- domains-lef-pin-lsup_1-X (`domains_lsup_1_X_lef.diff`, on `build/cells/lsup_1/lsup_1.lef`, the
  ordinary flow on the copy): lsup_1's X pin moved off its shapes in the LEF ORFS reads (to li1
  7.81-7.98 x 2.02-2.36 um). The router lands on the false pin (router DRC 0); Magic drc(full) 1
  (li.6, the landing's li1 pad alone), the kit deck 1 (li.6), netgen lvs `Netlists do not match`,
  `gatelabs__lsup_1_0/X` unmatched.

Each fault file made to change nothing, one at a time (the emptied files are not in the
repository; same day), made the harness report that fault `NOT caught` (`RESULT: FAIL`), the other faults of its run still caught.

Time, pinned to two cores (shared machine under load; run not recorded: runs of
`blocks/domains/run.sh` before and after the lsiso_1 fix, their commits and dates not on
record): 163 s without lsiso_1 when first measured
(`taskset -c 0,1`; 147 s again before the lsiso_1 fix), with lsiso_1 119 s (`taskset -c 0,1`,
routing 20 s) and 183 s (`taskset -c 5,6` while the grader tests ran on three other cores): the
load on the machine moves it more than lsiso_1 does.

**lsiso_1's first layout did not route in the block**: its SLEEP pin (li1 7.635-7.805 x
4.085-4.415 um, cell coordinates, N) had no way out: X's met1 on the left (x 6.69-6.83) and above
(y 4.86-5.00), QB's met1 below (y 3.84-3.98) and on the right (x 8.085-8.315 up to y 4.395), and
the cell's own VDDL met2 strip (y 3.84-4.32) over it. TritonRoute ended with one short after its
64 iterations (211-363 s of detailed routing, three runs; run not recorded: their commands,
commits and dates are not on record), in either orientation; Magic and the
kit deck saw nothing, netgen `Netlists do not match`. The cell passed its own sign-off: its
builder only asked for an L1M1 landing, which existed.

The fix, in the cell and in the builder:

- lsiso_1's NOR is mirrored (`X QB ~M SLEEP VPWR` over `VGND QB X SLEEP VGND`): SLEEP's gate is
  the last gate column, X's met1 stays left of it, and a met1 track leads from SLEEP's landing
  to the right edge. The first source was kept as `tests/cases/lsiso_1/boxed_sleep` (a grader case
  that must fail `build`; since reserved pin landings move on it routes legally, and the case
  now holds a source with SLEEP closed in by kept met1 and li1 blockages). Sign-off unchanged: Magic drc(full)
  and the kit deck 0 between taps, in the array and beside kit rows, abutment 0 of 1772
  junctions, LVS unique; `gatelabs crossing cells/lsiso_1`: 45 of 45 points, worst flip 21.2 ns
  (ss -40 C, VDDL 1.0 V), static 1.09 nA (run not recorded: the sign-off and sweep of the fix,
  their commit and date not on record). Its Liberty needs `make temps` again (tt checked in
  build/: SLEEP 2.17 fF, was 2.20).
- The builder's pin check (`Layout::pin_exit`, src/layout.rs) now asks for a way out of every
  signal pin as OpenROAD's detailed router finds one in the sky130hd flow: from a legal L1M1
  landing on the pin, either a via2 right there, or a straight met1 jog to a met1 track
  (y = 0.17 + k 0.34 um, kit tech LEF / ORFS make_tracks) followed by a via2 at the jog's end, or
  a wire along the track to a side edge or to a met2 track (x = 0.23 + k 0.46 um) with a via2.
  The via2 is the kit's M1M2_PR (met1 pad long in x, met2 pad long in y), the via TritonRoute
  lays in this flow (every via2 of the routed DEFs here is M1M2_PR), with a met2 wire from it
  straight to the top or bottom edge. Every pad and wire keeps met1/met2 spacing from every
  other-net shape of the cell (rails, other pins, internal nets, the VDDL strip). The routed
  isolo_1 showed why via2 at the landing counts: its SLEEP pin sits in an X/AN pocket with no
  met1 way to an edge, and the router went up right at the pin. With M1M2_PR_M (met2 pad turned)
  old lsiso_1 would have had a via2 above SLEEP with exactly 0.14 um to spare; the router left a
  short there instead, so the check does not count turned vias. Each pin is checked alone. All 15 cells in
  cells/ pass with unchanged layouts except lsiso_1 (tests/integration/pin_exit.rs); the old lsiso_1 fails
  on SLEEP (and, in the first routing pass the message reports, A).
- `blocks/domains/run.sh all` with every M3 cell: PASS (router DRC 0, Magic 0, kit deck 0,
  `Circuits match uniquely`), 161 s pinned to two cores (run not recorded: its commit and date are
  not on record). TritonRoute took SLEEP out along the
  track at y 4.25 through the (mirrored, FN) edge. The CI stage (`run.sh`, then with the VDDL-VPWR
  short, which netgen now also sees on lsiso_1's VDDL pin) and `run.sh damaged-lef` (modes run.sh
  had then; their faults are files under tests/faults/ now) include lsiso_1 and pass (`--without`
  stays in flow.py for trials).

## Devices

No lvt devices: the lsup cells flip at every point with nfet_01v8 inputs, so no low-supply
input needs nfet_01v8_lvt (the specification, section 3.2, allows it only there).

## Not done

- blocks/domains: the block's VDDL cells are put in their row by script, not by
  the placer's fence (missed: the domains block's VDDL cells placed by the placer).
- An nfet 0.36 um wide extracts as `sky130_fd_pr__special_nfet_01v8`, which the model
  files the project includes lack: the library's 0.36 um minimum cannot be simulated
  (missed: nfet W down to 0.36 um).
