# Router benchmark

`cargo bench --bench routers` (source: `benches/routers.rs`, plain `std::time`, release
profile, default target CPU) times the maze and track routers on random grids and the
script's routers on every reference cell, single-threaded. `cargo bench --bench route_orders`
routes every net order of the lab skeletons (from "Net orders of the lab skeletons" on).

## Grids of growing side

Run: `taskset -c 4,5 cargo bench --bench routers`, commit daaf210, 2026-12-18 13:41:57-13:42:06
UTC, on an 8-core x86-64 VM at load average about 8 from other jobs (cores 4 and 5 shared with
other sessions' jobs; the bench itself is single-threaded).

Setup per grid size: square grid of `side x side` nodes at pitch 340 nm (x) by 240 nm (y),
SKY130 rules, default costs (`length 1/nm, bend 100, via 1000, met1 +1/nm`), 10% of nodes
blocked by a wire-sized square on li1 or met1 (random layer), five nets with 2, 3, 2, 3, 2
li1 terminals placed at random over the whole grid, `max_ripups = 4`. Each size runs three
fixed seeds; a cell is the sum over those three of the median `route_all` wall time (up to 25
repetitions within 0.5 s per problem). "routed" counts routed nets out of 15.
"x/doubling" is `(t / t_prev) ^ (1 / log2(side / side_prev))`, i.e. the growth factor per
doubling of the grid side (the 20 -> 50 step is normalised the same way).

| grid | nodes | blockages (seed 1) | maze ms | maze routed | maze x/doubling | track ms | track routed | track x/doubling |
|---|---|---|---|---|---|---|---|---|
| 10x10 | 100 | 9 | 2.747 | 12/15 | - | 0.500 | 9/15 | - |
| 20x20 | 400 | 51 | 1.465 | 15/15 | 0.53 | 0.782 | 11/15 | 1.56 |
| 50x50 | 2500 | 242 | 11.452 | 15/15 | 4.74 | 3.134 | 9/15 | 2.86 |
| 100x100 | 10000 | 961 | 33.621 | 15/15 | 2.94 | 5.888 | 1/15 | 1.88 |
| 200x200 | 40000 | 4028 | 57.511 | 15/15 | 1.71 | 20.051 | 3/15 | 3.41 |
| 400x400 | 160000 | 15840 | 330.119 | 15/15 | 5.74 | 80.914 | 0/15 | 4.04 |

Reading the numbers:

- Maze: from 50x50 on, time grows by about 3.1x per doubling of the side on average
  (11.5 ms -> 330 ms over three doublings, 29x), i.e. roughly linear in the node count,
  which quadruples per doubling: nets spread over the whole grid, so each wave covers a
  fixed fraction of it. Per-step noise (1.7x to 5.7x) comes from where the random
  terminals land and from rip-up rounds. The 10x10 case is slower than 20x20 because it
  is crowded: it spends its rip-up rounds and still leaves 3 nets unrouted.
- Track: grows by about 3x per doubling. It is the wrong tool for this random field: a
  trunk spanning a third of a large grid nearly always meets a blockage (or one on the
  adjacent row, which the 240 nm row pitch also rules out), so beyond 50x50 most nets
  fail with "no free track" and the time shown is mostly the cost of pricing and
  rejecting every row on both layers (plus rip-up rounds). In cells, where tracks are
  short and blockages are structured, it is the cheaper router.

## Lab cells

Run: the same `taskset -c 4,5 cargo bench --bench routers`, commit daaf210, 2026-12-18
13:41:57-13:42:06 UTC (its last table).

Parse, generate and route each reference cell from its `.sym` and `.route` with the routers
its script names, best of five runs, one thread:

| cell | generate + route ms (script's routers) | nets routed |
|---|---|---|
| cplsum_1 | 8.05 | 8 |
| fa16_1 | 143.15 | 9 |
| fa28_1 | 92.63 | 13 |
| fa28_2 | 79.17 | 13 |
| ha_1 | 50.66 | 7 |
| isohi_1 | 0.58 | 5 |
| isolo_1 | 0.58 | 5 |
| lsdn_1 | 0.95 | 4 |
| lsiso_1 | 6.51 | 7 |
| lsup_1 | 3.10 | 6 |
| lsup_2 | 3.14 | 6 |
| mux2i_1 | 17.89 | 8 |
| tg_1 | 0.44 | 4 |
| tgmaj_1 | 0.69 | 5 |
| xnx2_1 | 3.81 | 8 |
| xnx8_1 | 1.78 | 6 |
| all lab cells, one core | 413.12 | |

The sixteen reference cells route in 413 ms together (each cell's best of five, summed);
the three full adders and ha_1 take 366 ms of it (fa16_1 143 ms, fa28_1 93 ms, fa28_2
79 ms, ha_1 51 ms), every other cell under 20 ms.

## Net orders of the lab skeletons

`cargo bench --bench route_orders` (source: `benches/route_orders.rs`; it prints each router's slowest order). No
variable narrows it any more: it routes every lab's orders (all of them up to 8 nets, 5000 fixed random ones beyond) with every router. The runs recorded below
are quoted as they were made, some with the variables the bench then read, now removed: `ROUTE_ORDERS_LABS`
(some labs only), `ROUTE_ORDERS_STRIDE` (every n-th order) and `ROUTE_ORDERS_PEER_STRIDE` (the maze and track
routers on every m-th of those); likewise `GRADE_CASES_LABS`, which narrowed the grader cases to some labs.

Run not recorded: `cargo bench --bench route_orders` with `ROUTE_ORDERS_PEER_STRIDE=13` and
three threads, on the code of its time, for the table below and its reading; the figures were
first written here in commit 4b9140b; the commit the run was made on and its date are not on
record.

For each lab's
skeleton placement (then `labs/<lab>/skeleton.sym`; the skeletons now leave the
placement to the student, and the bench reads the same placements from the reference
`cells/<lab>/<lab>.sym`, every later lab included automatically) it
routes the net orders the way a student's script would (`router <r>` and `order <all nets>`
at default costs) through the whole script flow: routing, pin-landing retries, and the
independent legality checker (`route::check`), which every result must pass before it
counts as legal. All orders up to 8 nets (5000 fixed random ones beyond). The negotiated
router (the default) ran every order; its peers every 13th of them
(`ROUTE_ORDERS_PEER_STRIDE=13`, to fit the run in the time available; the bench now
always runs every order for every router). Three threads, on a VM shared with other jobs
(load average about 14 on 8 cores), so absolute times are inflated; "time vs maze" is
the mean time per order against the maze router's in the same run.

| lab | nets | orders tried | router | legal | mean wirelength um | mean vias | mean ms/order | worst ms | time vs maze |
|---|---|---|---|---|---|---|---|---|---|
| cplsum_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 15.37 | 6.0 | 21.66 | 307.9 | 5.45 |
| cplsum_1 | 7 | 388 | maze | 388/388 (100.0 %) | 15.52 | 5.5 | 3.97 | 18.0 | 1.00 |
| cplsum_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 23.36 | 82.8 | 5.88 |
| mux2i_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 23.38 | 10.1 | 77.79 | 2194.2 | 1.84 |
| mux2i_1 | 8 | 3102 | maze | 37/3102 (1.2 %) | 21.51 | 9.0 | 42.33 | 62.9 | 1.00 |
| mux2i_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 5.76 | 22.2 | 0.14 |
| tg_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 0.00 | 0.0 | 0.04 | 4.0 | 1.33 |
| tg_1 | 6 | 56 | maze | 56/56 (100.0 %) | 0.00 | 0.0 | 0.03 | 0.1 | 1.00 |
| tg_1 | 6 | 56 | track | 56/56 (100.0 %) | 0.00 | 0.0 | 0.03 | 0.1 | 0.95 |
| tgmaj_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 11.32 | 4.3 | 5.35 | 11.7 | 0.52 |
| tgmaj_1 | 5 | 10 | maze | 8/10 (80.0 %) | 10.89 | 4.0 | 10.27 | 23.9 | 1.00 |
| tgmaj_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 2.86 | 3.8 | 0.28 |
| xnx2_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 42.64 | 13.8 | 20.02 | 362.2 | 0.43 |
| xnx2_1 | 8 | 3102 | maze | 2561/3102 (82.6 %) | 40.64 | 12.5 | 46.43 | 276.0 | 1.00 |
| xnx2_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 25.26 | 237.2 | 0.54 |

Reading the numbers:

- The negotiated router routed 100 % of the orders of every lab skeleton then (today's
  numbers, every order of every lab up to 8 nets and 5000 sampled orders of each full adder, are in part f at the end). The maze router
  routes 1.2 % of mux2i_1's orders and 82.6 % of xnx2_1's; the track router (one trunk
  per net) routes none of the multi-terminal cells.
- Routing every order costs little wire: the negotiated router's mean wirelength over all
  orders is within 10 % of the maze router's over the orders it routes
  (mux2i_1 23.4 vs 21.5 um, xnx2_1 42.6 vs 40.6 um, cplsum_1 15.4 vs 15.5 um), with about
  one via more per cell.
- Time (before the speed-up below): mean 78 ms per order on mux2i_1 (1.8x the maze router, which gives up early),
  20 ms on xnx2_1 (0.43x);
  the worst order took 2.2 s under this load, so the "< 1 s each" goal (docs/spec.toml `route_order_time`) is met on average
  but not for every order on a loaded machine (met since part f: every order under 1 s).
- Sign-off is not part of this bench (Magic and KLayout take about 45 s a cell (run not
  recorded: neither its command nor its date)); the
  reference cells, rebuilt with the negotiated router, pass `gatelabs signoff` and the
  grader cases.
- tg_1's skeleton has nothing to join (its devices carry placeholder nets until the
  student names them), so it only shows that every router accepts every order.

## Speed of the negotiated router (part a)

Parts a to f are the negotiated router's changes in the order they were made, each measured
when it was made, on the code of that time.

Run not recorded: `perf record` of the slowest mux2i_1 order and the before/after run of
`cargo bench --bench route_orders` below, on the code of their time; the figures were first
written here in commit 8bb5a88; the commits the runs were made on and their dates are not on
record.

Profile (`perf record` of the slowest mux2i_1 order, `VPWR S A0 Y VGND A1 SB M`, routed
ten times): about 57 % of the time went to spacing-index queries (`for_each_conflict`,
`is_clear`), 19 % to the wave itself. Every negotiation round routes each sharing net
again with a fresh search, which asked the index the same questions again: is this
segment or via legal against the hard shapes (fixed shapes and non-negotiating wires,
which cannot move during a negotiation), and how many other negotiating nets it would
share with. Two changes, both exact (same answers, so the same routes):

- Hard-shape legality is cached per net for the whole negotiation (`HardAnswers` in
  `src/route/state.rs`).
- Sharing is read from a bit set of nets per wire element (segment, via landing, mcon,
  either pad), updated when a negotiating net is committed or ripped up
  (`src/route/near.rs`); the property test `bit_sets_match_the_spacing_index` compares
  every element's count with the spacing index (damaged copies: reach without the
  element's half-size, and `remove` clearing the wrong bit, both fail it).
- The search's per-node move list no longer allocates.

Same results: 150 random orders of each of the 14 lab skeletons gave byte-identical
routes (shape digests, per-net length and vias) with the old and the new code.

Before/after in one run, same machine, `RAYON_NUM_THREADS=3 ROUTE_ORDERS_STRIDE=7`
(every 7th order: 5760 of mux2i_1's 40320), old bench binary then new one back to back;
the VM had a load average of 16-19 on 8 cores from other jobs throughout, so absolute
times are inflated (the slowest mux2i_1 order alone took 0.19-0.43 s on one thread in
the same hour, depending on load):

| lab | orders | legal | mean ms before | mean ms after | worst ms before | worst ms after |
|---|---|---|---|---|---|---|
| cplsum_1 | 5760 | 100 % | 86.3 | 35.8 | 855.7 | 496.8 |
| mux2i_1 | 5760 | 100 % | 189.6 | 104.3 | 5436.5 | 1116.2 |
| tgmaj_1 | 18 | 100 % | 16.8 | 13.4 | 69.9 | 30.5 |
| xnx2_1 | 5760 | 100 % | 59.6 | 21.4 | 788.3 | 228.1 |

Mean time per order falls 1.8-2.8x; the worst mux2i_1 order falls 4.9x but, at this
load, is still 1.1 s: "each order < 1 s" is met for cplsum_1, tgmaj_1 and xnx2_1, not
quite for mux2i_1 under load (met since part f: every order under 1 s). What is left is the wave itself and the number of
searches: mux2i_1's slowest orders run six script passes (pin-landing retries), two of
them 64 negotiation rounds that end still sharing. (Part d below: the slowest mux2i_1
order of every 7th now takes 0.23 s at two threads (run not recorded: part d's run).)

## M2 lab skeletons (part b)

Run not recorded: `cargo bench --bench route_orders` with the variables named below, on the
code of its time; the figures were first written here in commit 8bb5a88; the commit the run
was made on and its date are not on record.

Same bench, `RAYON_NUM_THREADS=3`, load average about 19. ha_1 and xnx8_1: every order
for the negotiated router, every 13th for its peers. fa28_1 and fa28_2 (13 nets) take
about 3.4 s per order (five times that with the old code), so the 5000-order sample
would take over an hour and a half per lab: reduced to every 50th of the 5000 (100
orders), peers every 10th of those (`ROUTE_ORDERS_STRIDE=50 ROUTE_ORDERS_PEER_STRIDE=10`).

| lab | nets | orders tried | router | legal | mean wirelength um | mean vias | mean ms/order | worst ms | time vs maze |
|---|---|---|---|---|---|---|---|---|---|
| ha_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 38.25 | 13.3 | 69.29 | 726.0 | 0.50 |
| ha_1 | 7 | 388 | maze | 153/388 (39.4 %) | 35.33 | 11.0 | 137.65 | 331.2 | 1.00 |
| ha_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 26.01 | 49.8 | 0.19 |
| xnx8_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 24.49 | 8.8 | 3.72 | 16.9 | 1.06 |
| xnx8_1 | 6 | 56 | maze | 56/56 (100.0 %) | 23.81 | 8.0 | 3.50 | 60.5 | 1.00 |
| xnx8_1 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 16.70 | 28.2 | 4.77 |
| fa28_1 | 13 | 100 | negotiated | 24/100 (24.0 %) | 63.96 | 24.7 | 3430.49 | 5166.4 | 14.51 |
| fa28_1 | 13 | 10 | maze | 0/10 (0.0 %) | - | - | 236.42 | 298.9 | 1.00 |
| fa28_1 | 13 | 10 | track | 0/10 (0.0 %) | - | - | 47.47 | 65.0 | 0.20 |
| fa28_2 | 13 | 100 | negotiated | 34/100 (34.0 %) | 68.18 | 24.4 | 3471.32 | 5293.1 | 13.78 |
| fa28_2 | 13 | 10 | maze | 0/10 (0.0 %) | - | - | 251.97 | 361.2 | 1.00 |
| fa28_2 | 13 | 10 | track | 0/10 (0.0 %) | - | - | 51.54 | 69.4 | 0.20 |

cplsum_1's skeleton is in the table above (100 % of every 7th order); a second sample
of 150 random orders per lab (used for the identical-results check) gave 52/150 on
fa28_1 and 54/150 on fa28_2, and 150/150 on every other lab skeleton.

- ha_1 and xnx8_1 reach the goal (docs/spec.toml `route_every_order`): every order routes.
- fa28_1 and fa28_2 did not (before part d below, which routes all of them): about a third of the orders route. The failures end with
  nets still sharing after 64 rounds in every one of the 16 script passes (hence the
  ~3.4 s). Rerouting every negotiating net each round (classic PathFinder) instead of
  only the sharing ones was tried on 40 orders of fa28_1 and did worse (12/40 against
  16/40), so it was not kept.

## cplsum_1 on the negotiated router (part c)

`cells/cplsum_1/cplsum_1.route` now says `router negotiated` (same order and costs); its
wiring changed (new LEF committed; its Liberty and datasheet were regenerated since, on the R+C
extraction: docs/liberty.md). `gatelabs signoff cells/cplsum_1`: Magic drc(full) 0 and kit deck 0
between taps and in the abutment array, LVS "Circuits match uniquely", unique against the kit
(closest or4b_4, 16.4 um2 XOR), abutment screen 0 of 1772 junctions failing (run not recorded:
that sign-off's commit and date are not on record; the sign-off of every cell in docs/signoff.md,
run 2026-12-18, gives the same closest kit cell at 16.378 um2). The grader cases of cplsum_1
(`cargo test --release --test integration grade_cases::`, which then took a variable, since
removed, to grade one lab alone) passed: the reference passes every check and each planted fault
is still caught as its manifest says (the met1-spacing island's neighbour, the wire at y
0.95-1.09 um, is where the case expects it).

## Convergence on the full adders (part d)

**Why it failed.** Instrumented runs of the sampled fa28_1 orders (every round: present
cost, nets still sharing, the shapes they share) showed three causes:

- The schedule. With the present cost x1.5 a round and every shared (layer, node)
  learning all of it as history, the price hit its 2^40 ceiling by round 53, and each
  node ever shared was about as dear as a node shared now. The set of sharing nets did
  not shrink: 5 to 10 of the 13 nets still shared after 64 rounds, the pairs changing
  every round (the nets hop between old conflict sites). With a slower price (x1.1) and a
  small constant history (500 a round), 96 of 100 fa28_1 orders (94 fa28_2) routed; the
  one traced of the rest ended with two pairs sharing the same spots for its last 40
  rounds.
- A drawing mismatch. The search prices a via at its less shared met1 pad, but the pad
  was then drawn along the met1 wire, which could share where the net had paid for no
  sharing; such a net never learns to move. Drawing the pad the search priced raised
  that 96 / 94 to 99 / 100.
- Two-round swings. On fa16_1 the last conflicts alternate (CIN shares with SUM one
  round, with HN the next). A constant history cannot break that: a third place that
  shares with two nets never wins while the price grows faster than history. Learning a
  quarter of the price a round (price x1.2) took fa16_1 from 68 to 93 of 100.

Neither pin-landing reservations nor non-negotiating wires were the cause: every failed
pass ended in "still shares", and the nets stuck were all negotiating.

**The fix** (`src/route/negotiate.rs`, `src/route/state.rs`). The steep negotiation is
kept exactly as it was. Where it still shares after 64 rounds, the nets are ripped up
and negotiate again from scratch on a gentle schedule (price x1.2 a round, a quarter of
it learned), drawing each via with the pad the search priced. So every cell that routed
before routes the same way: rebuilt with the new code, every reference cell's `.mag`
is byte-identical except fa16_1, fa28_1 and fa28_2, whose steep negotiation never
settled (they used to route only on the 10th to 15th pin-landing pass). Those three
were re-routed and signed off (`gatelabs signoff`: Magic 0 and kit deck 0 between taps
and in the abutment array, LVS "Circuits match uniquely", unique against the kit,
abutment screen 0 of 1772 junctions), re-characterized (`--all-corners`, 9 of 9 jobs
each) and pass `GRADE_CASES_LABS=fa28_1,fa28_2,fa16_1 cargo test --release --test
grade_cases` (the m1_spacing islands of fa28_1 and fa16_1 moved next to their new met1
wires); `blocks/chains/run.sh test` and `damaged` and `blocks/allcells/run.sh real` and
`abutted` pass with the new views. `make adders` and `make chains` (docs/m2.md,
docs/m2_chains.md) were not rerun: their rows for these three cells predate the re-route. `order` still decides which net goes first within a round; the first routing
was not made order-independent, since the schedule alone made the orders converge.

Tried and not kept (fa28_1 / fa28_2, 100 orders each, or fa16_1 50 orders): ripping up
every net near a shared shape (within 200 or 500 nm) as well, no better than the sharing
nets alone; rerouting every net each round, 100 / 100 but twice as slow, and 38/50 on
fa16_1 against 34/50 (the quarter-learned history: 45 to 47 of 50); rerouting every
net when the same nets shared two, four or eight rounds running, no gain on fa16_1 (70,
70, 68 of 100 against 68); capping the price at 20 000, 43 of 50 on fa16_1.

Run not recorded: three runs of `cargo bench --bench route_orders` on the code of their time,
with the variables, threads and cores named with each: the before/after pair in the table, the
larger sample of the new code alone after it, and the mux2i_1 rerun with the pin-landing change
in the reading; first written here in commits b0410b2 (the first two) and e99735b (the third);
the commits the runs were made on and their dates are not on record. The ten orders traced one
by one are not on record either.

**Before and after**, same bench and samples, old binary then new one back to back,
`RAYON_NUM_THREADS=2 taskset -c 2-7` (six cores, shared with a characterization run on
two threads): the full adders every 50th of their 5000 random orders (peers every 10th
of those), the others every 7th of all their orders (peers every 13th).

| lab | orders | legal before | legal after | mean um before | mean um after | mean ms before | mean ms after | worst ms before | worst ms after |
|---|---|---|---|---|---|---|---|---|---|
| fa16_1 | 100 | 1/100 | 93/100 | 51.83 | 53.33 | 4071.8 | 1197.0 | 7993.8 | 4195.6 |
| fa28_1 | 100 | 23/100 | 100/100 | 63.85 | 64.00 | 1966.8 | 335.5 | 3090.8 | 1866.6 |
| fa28_2 | 100 | 33/100 | 100/100 | 68.16 | 67.20 | 2200.5 | 313.5 | 3810.0 | 1261.4 |
| cplsum_1 | 5760 | 5760/5760 | 5760/5760 | 27.86 | 27.86 | 21.2 | 13.0 | 382.0 | 42.5 |
| ha_1 | 720 | 720/720 | 720/720 | 38.24 | 37.99 | 57.5 | 40.0 | 1196.6 | 185.9 |
| isohi_1 | 18 | 18/18 | 18/18 | 7.78 | 7.78 | 0.9 | 1.5 | 0.9 | 2.7 |
| isolo_1 | 18 | 18/18 | 18/18 | 8.04 | 8.04 | 7.3 | 21.3 | 14.3 | 43.0 |
| lsdn_1 | 4 | 4/4 | 4/4 | 6.00 | 6.00 | 1.7 | 2.9 | 1.9 | 3.3 |
| lsiso_1 | 720 | 720/720 | 720/720 | 47.69 | 47.69 | 8.5 | 14.8 | 19.7 | 29.5 |
| lsup_1 | 103 | 103/103 | 103/103 | 43.97 | 43.97 | 8.5 | 9.0 | 15.0 | 31.9 |
| lsup_2 | 103 | 103/103 | 103/103 | 45.75 | 45.75 | 9.6 | 8.9 | 18.3 | 17.3 |
| mux2i_1 | 5760 | 5740/5760 | 5740/5760 | 23.41 | 23.45 | 42.1 | 45.4 | 414.3 | 228.0 |
| tg_1 | 103 | 103/103 | 103/103 | 0.00 | 0.00 | 0.2 | 0.1 | 4.2 | 0.2 |
| tgmaj_1 | 18 | 18/18 | 18/18 | 11.32 | 11.32 | 5.2 | 4.4 | 13.9 | 12.8 |
| xnx2_1 | 5760 | 5760/5760 | 5760/5760 | 42.64 | 42.64 | 16.2 | 14.5 | 168.8 | 107.9 |
| xnx8_1 | 103 | 103/103 | 103/103 | 24.54 | 24.54 | 3.1 | 2.7 | 15.1 | 10.3 |

A larger sample of the new code alone, every 5th of the 5000 orders (1000), same
settings: fa28_1 1000/1000 legal (mean 63.91 um, 24.1 vias, 333 ms, worst 2.18 s),
fa28_2 1000/1000 (67.07 um, 24.1 vias, 277 ms, worst 1.76 s).

Reading the numbers:

- fa28_1 and fa28_2 now route every sampled order, six to seven times faster on
  average (about 0.3 s an order: of ten orders traced one by one, five routed in the
  first pass and the rest by the sixth, where most used to run all 16). Their wire
  length changed by less than 1.5 %.
- fa16_1 (added since part b) goes from 1 to 93 of 100. None of the 16 passes routes
  the 7 left (3.6 to 5.9 s each); their first pass ends with nets still sharing after
  both schedules (HN with COUT or CIN, SUM with CIN, A with B).
- Every other lab keeps its legal count and, order for order, its wiring wherever the
  steep schedule settled (same mean length). mux2i_1 missed 20 of its 5760 sampled
  orders before and after (met since the pin-exit change below: all 5760 route): not a negotiation failure but a pin exit ("pins S (or A1)
  have no way out for a block router"): the script reserved the pin's first landing
  spot, the pin still had no exit, and the passes stopped there because a landing only
  moved on after a routing failure. A reserved landing still without a way out after a
  routed pass now moves on too: mux2i_1 routes all 5760 (`ROUTE_ORDERS_LABS=mux2i_1,
  lsiso_1,isolo_1,xnx2_1,cplsum_1 ROUTE_ORDERS_STRIDE=7 ROUTE_ORDERS_PEER_STRIDE=13
  RAYON_NUM_THREADS=2 taskset -c 2-7`, with test runs beside it: mean 23.44 um, 10.2
  vias, 48.7 ms, worst 278 ms), and cplsum_1 5760/5760 (27.86 um), isolo_1 18/18
  (8.04 um), lsiso_1 720/720 (47.69 um), xnx2_1 5760/5760 (42.64 um) keep their mean
  lengths; every reference cell's LEF is unchanged. The first lsiso_1 source, kept as
  the boxed-in SLEEP example, then routed legally (grader 8 of 8), so
  tests/cases/lsiso_1/boxed_sleep now holds a source with SLEEP closed in by a kept
  met1 cup and li1 blockages, which the pin-exit check still refuses.
- Time: isolo_1 (18 orders) became slower, 7 to 21 ms: nine of its passes now fail
  both schedules (64 more rounds each) before the pin-landing retry that routes them;
  mux2i_1's 5760 orders ran the gentle schedule 888 times (875 settled). The other
  small changes (isohi_1, lsdn_1, lsiso_1: no gentle run in lsiso_1) are load noise at
  these few milliseconds. The slowest mux2i_1 order takes 0.23 s now (1.1 s in part a,
  on a busier machine). Every failing pass still pays its 64 steep rounds first; cutting
  hopeless steep runs short would change the wiring of the reference cells that settle
  late (mux2i_1 after 40 rounds), so they run in full.

## Every order up to 8 nets, 5000 sampled of each full adder (part e)

**What was left.** After part d, 7 of 100 sampled fa16_1 orders did not route: in every
one of their 16 script passes the steep and then the gentle negotiation ended with nets
still sharing (`route_orders` now prints such orders; these were e.g. `SUM CIN H VPWR HN
VGND A B COUT` and `VPWR HN B CIN H COUT SUM VGND A`). Counting schedule outcomes over the
100 orders showed why fa16_1 is slow too: its steep negotiation never settled (223 of 223
runs hit 64 rounds), and the gentle one settled in only about one run in five, at any round
from 6 to 64, so a typical order ran several failing passes before a pin-landing variant
routed.

**The change** (`src/route/negotiate.rs`). A gentle negotiation that still shares is
restarted from scratch, at most three times, with the nets that were left sharing moved to
the front (stable, so the rest keep the script's order), and each round's rip-up list
follows that order. Only negotiations that failed both schedules before reach a restart,
so every cell that routed before keeps its wiring: rebuilt with the new code, the GDS and
LEF of all 16 reference cells are byte-identical. The unit test
`fa16_1_orders_both_schedules_left_sharing_route` (src/routescript.rs) routes two of the
seven orders; with `RESTARTS = 0` it fails.

Run not recorded: the restart trials in the table below and the other schedules after it, on
the code of their time; first written here in commit 7ae7f50; their command, the commits and the
dates are not on record.

Tried on the same 100 fa16_1 orders (every 50th of the 5000), one core each, machine
loaded by a CI run and a characterization:

| restart after the gentle schedule fails | routed | mean s/order | median s | orders over 1 s |
|---|---|---|---|---|
| none (part d) | 93/100 | 1.57 | 1.06 | 51 |
| once, nets in reverse order | 100/100 | 1.35 | 1.01 | 51 |
| once, the nets still sharing first | 100/100 | 0.97 | 0.60 | 35 |
| three times, still-sharing first (kept) | 100/100 | 0.86 | 0.60 | 29 |
| six times, still-sharing first | 100/100 | 0.98 | 0.60 | 38 |

Restarts on other schedules (growth 110, 115, 130 % with a quarter or a tenth learned)
routed all 100 too; run four at once on one shared core they took 3.77-3.87 s an order,
about 0.95 s each alone, so no gain showed and the restarts use the gentle schedule.

Run not recorded: `cargo bench --bench route_orders` in the two runs described next (the
every-5th run in parentheses was written here in commit 7ae7f50, the table in d5c7388); the
commit the runs were made on and their dates are not on record.

**The bench** on the new code, `cargo bench --bench route_orders`, in two runs side by side
on a VM also running a pinned two-core CI job: labs of up to 8 nets with every order
(`ROUTE_ORDERS_PEER_STRIDE=13`: maze and track on every 13th), `RAYON_NUM_THREADS=3
taskset -c 2-4`; the three full adders on all 5000 of their sampled orders, maze and track
on every 50th (`ROUTE_ORDERS_PEER_STRIDE=50`), `RAYON_NUM_THREADS=4 taskset -c 4-7` (a run
on every 5th, three threads, had routed 1000 of 1000 for each).

| lab | nets | orders tried | router | legal | mean wirelength um | mean vias | mean ms/order | worst ms | time vs maze |
|---|---|---|---|---|---|---|---|---|---|
| cplsum_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 27.86 | 8.9 | 12.09 | 73.1 | 0.32 |
| cplsum_1 | 8 | 3102 | maze | 2445/3102 (78.8 %) | 26.19 | 8.5 | 38.20 | 138.2 | 1.00 |
| cplsum_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 19.78 | 40.9 | 0.52 |
| fa16_1 | 9 | 5000 | negotiated | 4997/5000 (99.9 %) | 53.09 | 21.3 | 638.08 | 7811.4 | 4.99 |
| fa16_1 | 9 | 100 | maze | 0/100 (0.0 %) | - | - | 127.79 | 164.0 | 1.00 |
| fa16_1 | 9 | 100 | track | 0/100 (0.0 %) | - | - | 10.27 | 19.7 | 0.08 |
| fa28_1 | 13 | 5000 | negotiated | 5000/5000 (100.0 %) | 63.75 | 24.1 | 178.73 | 2001.5 | 1.28 |
| fa28_1 | 13 | 100 | maze | 0/100 (0.0 %) | - | - | 139.47 | 182.4 | 1.00 |
| fa28_1 | 13 | 100 | track | 0/100 (0.0 %) | - | - | 30.32 | 67.0 | 0.22 |
| fa28_2 | 13 | 5000 | negotiated | 5000/5000 (100.0 %) | 67.02 | 24.1 | 190.91 | 2046.3 | 1.37 |
| fa28_2 | 13 | 100 | maze | 0/100 (0.0 %) | - | - | 139.28 | 203.7 | 1.00 |
| fa28_2 | 13 | 100 | track | 0/100 (0.0 %) | - | - | 30.87 | 53.7 | 0.22 |
| ha_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 38.01 | 13.3 | 29.59 | 149.6 | 0.32 |
| ha_1 | 7 | 388 | maze | 153/388 (39.4 %) | 35.33 | 11.0 | 93.04 | 191.6 | 1.00 |
| ha_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 13.07 | 24.3 | 0.14 |
| isohi_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 7.78 | 4.0 | 1.19 | 2.4 | 1.37 |
| isohi_1 | 5 | 10 | maze | 10/10 (100.0 %) | 7.78 | 4.0 | 0.87 | 1.1 | 1.00 |
| isohi_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 8.40 | 10.8 | 9.67 |
| isolo_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 8.04 | 5.0 | 31.87 | 72.4 | 2.06 |
| isolo_1 | 5 | 10 | maze | 10/10 (100.0 %) | 7.95 | 5.0 | 15.45 | 17.7 | 1.00 |
| isolo_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 8.79 | 12.0 | 0.57 |
| lsdn_1 | 4 | 24 | negotiated | 24/24 (100.0 %) | 6.00 | 2.0 | 2.06 | 3.1 | 1.46 |
| lsdn_1 | 4 | 2 | maze | 2/2 (100.0 %) | 6.00 | 2.0 | 1.41 | 1.5 | 1.00 |
| lsdn_1 | 4 | 2 | track | 0/2 (0.0 %) | - | - | 6.76 | 7.1 | 4.79 |
| lsiso_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 47.69 | 8.2 | 11.50 | 31.0 | 1.13 |
| lsiso_1 | 7 | 388 | maze | 388/388 (100.0 %) | 47.12 | 8.4 | 10.17 | 27.5 | 1.00 |
| lsiso_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 23.87 | 40.9 | 2.35 |
| lsup_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 43.79 | 9.3 | 6.97 | 21.7 | 1.30 |
| lsup_1 | 6 | 56 | maze | 56/56 (100.0 %) | 44.01 | 9.4 | 5.35 | 11.3 | 1.00 |
| lsup_1 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 20.93 | 30.8 | 3.92 |
| lsup_2 | 6 | 720 | negotiated | 720/720 (100.0 %) | 45.57 | 9.3 | 7.44 | 16.9 | 1.36 |
| lsup_2 | 6 | 56 | maze | 56/56 (100.0 %) | 45.79 | 9.4 | 5.47 | 12.4 | 1.00 |
| lsup_2 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 20.94 | 32.4 | 3.83 |
| mux2i_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 23.44 | 10.2 | 36.43 | 381.8 | 0.41 |
| mux2i_1 | 8 | 3102 | maze | 37/3102 (1.2 %) | 21.51 | 9.0 | 87.87 | 173.3 | 1.00 |
| mux2i_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 17.83 | 49.5 | 0.20 |
| tg_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 0.00 | 0.0 | 0.16 | 4.2 | 2.77 |
| tg_1 | 6 | 56 | maze | 56/56 (100.0 %) | 0.00 | 0.0 | 0.06 | 0.1 | 1.00 |
| tg_1 | 6 | 56 | track | 56/56 (100.0 %) | 0.00 | 0.0 | 0.06 | 0.1 | 1.04 |
| tgmaj_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 11.32 | 4.3 | 7.90 | 26.4 | 0.28 |
| tgmaj_1 | 5 | 10 | maze | 8/10 (80.0 %) | 10.89 | 4.0 | 28.48 | 63.0 | 1.00 |
| tgmaj_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 8.33 | 14.8 | 0.29 |
| xnx2_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 42.63 | 13.8 | 19.35 | 205.5 | 0.21 |
| xnx2_1 | 8 | 3102 | maze | 2561/3102 (82.6 %) | 40.64 | 12.5 | 90.35 | 513.6 | 1.00 |
| xnx2_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 32.74 | 72.6 | 0.36 |
| xnx8_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 24.49 | 8.8 | 5.00 | 21.9 | 0.92 |
| xnx8_1 | 6 | 56 | maze | 56/56 (100.0 %) | 23.81 | 8.0 | 5.44 | 104.0 | 1.00 |
| xnx8_1 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 19.63 | 41.0 | 3.61 |

- Every order of every lab skeleton up to 8 nets routes with the negotiated router (all
  40320 of cplsum_1, mux2i_1 and xnx2_1, all 5040 of ha_1 and lsiso_1), and all 5000
  sampled orders of fa28_1 and fa28_2. fa16_1 routes 4997 of its 5000: `COUT VPWR HN H SUM
  A VGND CIN B`, `COUT HN H SUM CIN VGND A B VPWR` and `HN VGND COUT CIN SUM H VPWR A B`
  end with COUT and HN still sharing in every pass. Ten restarts instead of three routed
  two of the three, at 13-14 s each (run not recorded: neither its command nor its date), and
  not the third, so three stay. The M3 labs and the
  M2 labs up to 8 nets are in the table for the first time with every order (the full adders
  with their 5000 sampled). Each routed order passed the
  independent checker.
- Wirelength is unchanged where nothing needed a restart (mux2i_1 23.44, xnx2_1 42.63,
  fa28_1 63.75 um, as in part d); fa16_1's mean is 53.09 um (53.33 over its 93 of 100 before).
- Time: every lab up to 8 nets routes each order in under 0.4 s (worst mux2i_1, 382 ms,
  three threads under load); fa28_1 and fa28_2 take 0.18 and 0.19 s on average, worst 2.0
  s. fa16_1 is the exception: mean 0.64 s, worst 7.8 s (its slowest order of the 1000-order
  run took 5.1 s alone on one core (run not recorded: neither its command nor its date): eight passes whose negotiations all fail before the ninth
  pin-landing variant routes). So "100 % of orders" (docs/spec.toml `route_every_order`) held over the orders run (every order up to 8 nets, 5000 sampled
  of each full adder) for every lab but fa16_1 (99.94 %), and "each in < 1 s" is not met for fa16_1 and the slowest full-adder orders (met since
  part f: all 5000 route, each under 1 s). What is
  left there is fa16_1's gentle negotiation itself, which settles in about one run in five.
- Every reference cell's script now says `router negotiated` (ha_1 and the six M3 cells
  said `maze`): isohi_1, isolo_1 and lsdn_1 come out byte-identical; ha_1, lsiso_1, lsup_1
  and lsup_2 were re-routed, signed off (`gatelabs signoff`: Magic 0 and kit deck 0 between
  taps, in the array and, for the M3 cells, beside kit rows; LVS unique; abutment screen 0
  of 7136 junctions), re-characterized at the nine corners, and their grader cases pass
  (ha_1's m1_spacing island moved beside a met1 wire of the new routing).
- ha_1 on the negotiated router in its old order came out 3.7 % slower and 7.4 % worse in
  PDP in the adder bench (tt 1.8 V 27 C: 340.5 ps, 0.694 fJ against 328.5 ps, 0.646 fJ with
  `maze`). Eight other orders (and the old order at `met1=1`) were measured at that point (`gatelabs adders cells/ha_1
  --points tt_027C_1v80`: 327.8 to 350.5 ps, 0.629 to 0.741 fJ); with XN and SUM first
  (`order XN SUM COUT B A VPWR VGND`) ha_1 beats its maze routing at every one of the 17
  sweep points (tt 1.8 V 27 C: 327.8 ps, 0.629 fJ; ss 1.8 V: 411.6 against 414.5 ps), so
  that is the reference's order now, signed off, re-characterized and graded again (run not
  recorded: the adder bench runs of that time, first written here in commit 4856a81, their
  commits and dates not on record; `make adders` at 04e9b3b, 2026-12-18 (docs/m2.md) gives
  ha_1 the same 327.8 ps and 0.629 fJ at tt 1.8 V 27 C).

## Restarts in the router's own orders (part f)

Run not recorded: the figures of "What was left" are part e's bench above.

**What was left.** After part e, fa16_1 routed 4997 of its 5000 sampled orders, with a mean
of 0.64 s and a worst of 7.8 s an order, and fa28_1/fa28_2 had orders of 2 s.

Run not recorded: the traces of "Why", the trials in the table and the single gentle
negotiations below it, on the code of their time (the traces on the scratch build named next);
first written here in commit ae9554f; their commands, commits and dates are not on record.

**Why.** Traced over many single gentle negotiations of the fa16_1 skeleton (one pass, no
pin landings reserved; a scratch build with the schedule read from environment knobs,
which is not in the repository, so these counts cannot be rerun from here), a gentle negotiation settles in about one run in four, at any round from 6
to 64 with about the same chance each round: the last conflicts wander over the crowded
middle of the cell (COUT, HN, CIN and H between x 3.8 and 5.2 um). The script's order
hardly matters (over 4526 orders, 23 % settled; 30 % with A first, 17 % with A last, no
other net above 30 %). The restarts of part e kept the script's order with the nets left
sharing moved to the front; when the same nets were left sharing, the sort changed
nothing and the restart repeated the failed run exactly, so some orders spent every pass
on the same lost negotiation.

Tried on 100 or 200 sampled fa16_1 orders (every 50th or 25th of the 5000), one order at a
time per core, eight runs side by side:

| gentle negotiation and its restarts | legal | mean s | worst s | orders over 1 s | gentle runs that settled |
|---|---|---|---|---|---|
| part e: 3 restarts, nets left sharing first | 100/100 | 0.55 | 2.82 | 15 | 109/681 |
| 3 restarts, the script's order shuffled (seeded) | 100/100 | 0.35 | 1.64 | 5 | 107/413 |
| every net re-routed every round | 98/100 | 1.30 | 7.51 | 38 | 101/1109 |
| every net re-routed every 8th round | 96/100 | 1.40 | 5.42 | 46 | 106/1626 |
| price growth 110 / 130 % (quarter learned) | 100/100 | 0.58 / 0.55 | 2.54 / 2.50 | 19 / 12 | 106/634, 107/720 |
| the shuffled restarts at growth 105-140 % or a tenth / half learned (7 variants, 200 orders) | 199-200/200 | 0.45-0.76 | 2.9-5.8 | 16-50 | fewer than at 120 % / a quarter (0.35 s, worst 1.68 s, 10 over 1 s on the same 200) |

Single gentle negotiations (500 orders each): history spread 0.24 or 0.48 um round each
shared shape settled 11 % and 6 % (23 % without); the sharing nets re-routed in a shuffled
order each round 24 %; a first price of 100, 300, 3000 or 10000 instead of 1000: 16, 22, 26,
25 %; ripping up every sharing net before re-routing them 0-1 %. None is a step change: a
gentle negotiation on this cell is a lottery at about one in four, so what counts is how
cheaply it is drawn again and whether every order draws from the same, fixed set.

Run not recorded: the runs of the change, its speed-ups and the reference cells below (three
and five restarts over 1000 sampled fa16_1 orders; 100 orders on one core before and after the
speed-ups; the cells' sign-off, grader cases, characterization, adder bench and blocks); first
written here in commit ae9554f; their commands, commits and dates are not on record. For the
adder bench, `make adders` at 04e9b3b, 2026-12-18 (docs/m2.md) gives fa16_1 the same 478.4 ps
and 0.9771 fJ at tt 1.8 V 27 C.

**The change** (`src/route/negotiate.rs`). The steep and the first gentle negotiation are
kept as they were, in the script's order. A gentle negotiation that still shares now
restarts from scratch up to five times, each time in an order of the router's own: the
nets sorted by name, then shuffled by xorshift64 seeded by the restart number. Those orders
do not depend on the script's, so every script order that reaches the restarts routes the
same way in the same time. The test `fa16_1_orders_both_schedules_left_sharing_route_alike`
(src/routescript.rs) routes five such orders, the three that never routed among them, and
checks they give the same wiring; with restarts in the script's order it fails. Three and
five restarts both routed 1000 of 1000 sampled fa16_1 orders (mean 0.33 and 0.30 s, worst
0.59 and 0.55 s, two threads on a loaded machine); five are kept.

Two exact speed-ups came with it (same routes: the GDS and LEF of all 16 reference cells
byte-identical, and a digest of the routed shapes identical for 200 sampled orders of every
lab skeleton): rip-up removes a net's wires from the spacing indexes instead of rebuilding
them (fixed shapes in an index of their own, built once; buckets per layer; the element bit
sets and history slots found by binary search), and the maze search works out its A* bound
and target test once per search. fa16_1 0.533 -> 0.402 s an order, fa28_1 0.146 -> 0.111 s,
mux2i_1 0.018 -> 0.015 s (100 orders, one core).

**Reference cells.** Fifteen are byte-identical. fa16_1's script (`cost met1=10 bend=30`)
failed its first three passes before and routed in the fourth; its first pass now settles
in the first restart, so the cell was re-routed: signed off (Magic 0 and kit deck 0 between
taps and in the array, LVS unique, unique against the kit, abutment screen 0 of 1772
junctions and pairs clean), its grader cases pass (the m1_spacing island moved beside the
new met1 wire at y 1.80-1.94), nine corners re-characterized (9 of 9), the adder bench
re-run (only fa16_1's 17 rows changed: tt 1.8 V 27 C 478.4 ps / 0.9771 fJ against 486.6 ps
/ 0.9949 fJ, 0.83 x kit fa_1's PDP (missed: fa16_1 PDP <= 0.6 x kit fa_1); still FAIL only at tt -40 C 1.0 V
(missed: fa16_1 correct at every sweep point)), and its chains and
the allcells block re-run and PASS (ripple4_fa16_1 CIN->COUT rise 1176 ps at tt, was 1194).

Run not recorded: `cargo bench --bench route_orders` in the two runs described next, on the
code of its time; the table was first written here in commit ae9554f; the commit the runs
were made on and their dates are not on record.

**The bench** on the final code, `cargo bench --bench route_orders` in two runs one after
the other, `RAYON_NUM_THREADS=3 taskset -c 0-2` while five other cores ran
characterization, the adder bench and block flows: labs of up to 8 nets with every order
(`ROUTE_ORDERS_PEER_STRIDE=13`), then the three full adders on all 5000 of their sampled
orders (`ROUTE_ORDERS_PEER_STRIDE=50`).

| lab | nets | orders tried | router | legal | mean wirelength um | mean vias | mean ms/order | worst ms | time vs maze |
|---|---|---|---|---|---|---|---|---|---|
| cplsum_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 27.86 | 8.9 | 6.39 | 40.7 | 0.25 |
| cplsum_1 | 8 | 3102 | maze | 2445/3102 (78.8 %) | 26.19 | 8.5 | 25.80 | 128.0 | 1.00 |
| cplsum_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 11.82 | 25.3 | 0.46 |
| fa16_1 | 9 | 5000 | negotiated | 5000/5000 (100.0 %) | 52.44 | 21.1 | 215.08 | 772.6 | 2.05 |
| fa16_1 | 9 | 100 | maze | 0/100 (0.0 %) | - | - | 105.02 | 155.3 | 1.00 |
| fa16_1 | 9 | 100 | track | 0/100 (0.0 %) | - | - | 7.58 | 11.2 | 0.07 |
| fa28_1 | 13 | 5000 | negotiated | 5000/5000 (100.0 %) | 63.67 | 24.0 | 120.29 | 590.1 | 1.20 |
| fa28_1 | 13 | 100 | maze | 0/100 (0.0 %) | - | - | 99.99 | 123.3 | 1.00 |
| fa28_1 | 13 | 100 | track | 0/100 (0.0 %) | - | - | 18.08 | 34.9 | 0.18 |
| fa28_2 | 13 | 5000 | negotiated | 5000/5000 (100.0 %) | 67.20 | 24.1 | 99.15 | 580.5 | 0.91 |
| fa28_2 | 13 | 100 | maze | 0/100 (0.0 %) | - | - | 108.71 | 134.8 | 1.00 |
| fa28_2 | 13 | 100 | track | 0/100 (0.0 %) | - | - | 23.14 | 58.1 | 0.21 |
| ha_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 38.01 | 13.3 | 14.81 | 90.2 | 0.28 |
| ha_1 | 7 | 388 | maze | 153/388 (39.4 %) | 35.33 | 11.0 | 52.14 | 128.6 | 1.00 |
| ha_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 8.22 | 21.4 | 0.16 |
| isohi_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 7.78 | 4.0 | 0.50 | 0.7 | 1.12 |
| isohi_1 | 5 | 10 | maze | 10/10 (100.0 %) | 7.78 | 4.0 | 0.45 | 0.5 | 1.00 |
| isohi_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 5.27 | 7.3 | 11.70 |
| isolo_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 8.04 | 5.0 | 21.34 | 66.5 | 1.52 |
| isolo_1 | 5 | 10 | maze | 10/10 (100.0 %) | 7.95 | 5.0 | 14.04 | 17.7 | 1.00 |
| isolo_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 8.17 | 12.9 | 0.58 |
| lsdn_1 | 4 | 24 | negotiated | 24/24 (100.0 %) | 6.00 | 2.0 | 1.27 | 1.6 | 1.43 |
| lsdn_1 | 4 | 2 | maze | 2/2 (100.0 %) | 6.00 | 2.0 | 0.89 | 0.9 | 1.00 |
| lsdn_1 | 4 | 2 | track | 0/2 (0.0 %) | - | - | 7.11 | 8.1 | 7.99 |
| lsiso_1 | 7 | 5040 | negotiated | 5040/5040 (100.0 %) | 47.69 | 8.2 | 7.44 | 17.8 | 1.02 |
| lsiso_1 | 7 | 388 | maze | 388/388 (100.0 %) | 47.12 | 8.4 | 7.30 | 25.3 | 1.00 |
| lsiso_1 | 7 | 388 | track | 0/388 (0.0 %) | - | - | 14.45 | 33.4 | 1.98 |
| lsup_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 43.79 | 9.3 | 4.30 | 12.0 | 1.24 |
| lsup_1 | 6 | 56 | maze | 56/56 (100.0 %) | 44.01 | 9.4 | 3.47 | 11.4 | 1.00 |
| lsup_1 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 18.03 | 30.8 | 5.20 |
| lsup_2 | 6 | 720 | negotiated | 720/720 (100.0 %) | 45.57 | 9.3 | 4.78 | 12.5 | 1.08 |
| lsup_2 | 6 | 56 | maze | 56/56 (100.0 %) | 45.79 | 9.4 | 4.44 | 12.3 | 1.00 |
| lsup_2 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 11.72 | 22.5 | 2.64 |
| mux2i_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 23.44 | 10.2 | 16.85 | 110.1 | 0.37 |
| mux2i_1 | 8 | 3102 | maze | 37/3102 (1.2 %) | 21.51 | 9.0 | 46.00 | 97.0 | 1.00 |
| mux2i_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 7.89 | 18.0 | 0.17 |
| tg_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 0.00 | 0.0 | 0.06 | 0.2 | 1.14 |
| tg_1 | 6 | 56 | maze | 56/56 (100.0 %) | 0.00 | 0.0 | 0.05 | 0.1 | 1.00 |
| tg_1 | 6 | 56 | track | 56/56 (100.0 %) | 0.00 | 0.0 | 0.05 | 0.1 | 0.85 |
| tgmaj_1 | 5 | 120 | negotiated | 120/120 (100.0 %) | 11.32 | 4.3 | 2.84 | 14.8 | 0.21 |
| tgmaj_1 | 5 | 10 | maze | 8/10 (80.0 %) | 10.89 | 4.0 | 13.21 | 32.1 | 1.00 |
| tgmaj_1 | 5 | 10 | track | 0/10 (0.0 %) | - | - | 5.36 | 9.9 | 0.41 |
| xnx2_1 | 8 | 40320 | negotiated | 40320/40320 (100.0 %) | 42.63 | 13.8 | 6.81 | 55.9 | 0.21 |
| xnx2_1 | 8 | 3102 | maze | 2561/3102 (82.6 %) | 40.64 | 12.5 | 32.73 | 143.9 | 1.00 |
| xnx2_1 | 8 | 3102 | track | 0/3102 (0.0 %) | - | - | 11.34 | 31.6 | 0.35 |
| xnx8_1 | 6 | 720 | negotiated | 720/720 (100.0 %) | 24.49 | 8.8 | 1.52 | 5.2 | 0.78 |
| xnx8_1 | 6 | 56 | maze | 56/56 (100.0 %) | 23.81 | 8.0 | 1.96 | 31.0 | 1.00 |
| xnx8_1 | 6 | 56 | track | 0/56 (0.0 %) | - | - | 7.02 | 11.0 | 3.59 |

- Every order of every lab skeleton of up to 8 nets routes (all 40320 of cplsum_1, mux2i_1
  and xnx2_1), and so does each of the 5000 fixed random orders run of each full adder: 5000
  of fa16_1's 362 880 orders (9 nets) and 5000 of the 6 227 020 800 of fa28_1 and of fa28_2
  (13 nets); their other orders were not run. Each routed order passed the independent checker.
- Every order run took under 1 s: the slowest was a fa16_1 order at 773 ms (mean 215 ms, was 638
  ms with a worst of 7.8 s in part e), then fa28_1 590 ms and fa28_2 581 ms (means 120 and
  99 ms); every lab of up to 8 nets stayed under 111 ms. These are wall times on a loaded
  machine, three orders at a time.
- Wirelength of the labs up to 8 nets is unchanged to the last digit; fa16_1's mean
  is 52.44 um (53.09 in part e), fa28_1 63.67 (63.75), fa28_2 67.20 (67.02).
- The xnx2_1 shared-tail variant at 12 sites still does not route with
  these restarts (`tests/cases/xnx2_1/shared_tail_12` still fails the build, P/Q and X/XN
  sharing), as the exact check of its routing grid in that case's README predicts (missed:
  xnx2_1 shared-tail variant in 12 sites).
