# Router benchmark

`cargo bench --bench routers` (source: `benches/routers.rs`, plain `std::time`, release
profile, default target CPU). Measured on an 8-core Intel Xeon VM, single-threaded.

Setup per grid size: square grid of `side x side` nodes at pitch 340 nm (x) by 240 nm (y),
SKY130 rules, default costs (`length 1/nm, bend 100, via 1000, met1 +1/nm`), 10% of nodes
blocked by a wire-sized square on li1 or met1 (random layer), five nets with 2, 3, 2, 3, 2
li1 terminals placed at random over the whole grid, `max_ripups = 4`. Each size runs three
fixed seeds; a cell is the sum over the seeds of the median `route_all` wall time (up to 25
repetitions within 0.5 s per problem). "routed" counts routed nets out of 15.
"x/doubling" is `(t / t_prev) ^ (1 / log2(side / side_prev))`, i.e. the growth factor per
doubling of the grid side (the 20 -> 50 step is normalised the same way).

| grid | nodes | blockages (seed 1) | maze ms | maze routed | maze x/doubling | track ms | track routed | track x/doubling |
|---|---|---|---|---|---|---|---|---|
| 10x10 | 100 | 9 | 3.832 | 12/15 | - | 0.782 | 9/15 | - |
| 20x20 | 400 | 51 | 2.498 | 15/15 | 0.65 | 1.305 | 11/15 | 1.67 |
| 50x50 | 2500 | 242 | 10.897 | 15/15 | 3.05 | 5.353 | 9/15 | 2.91 |
| 100x100 | 10000 | 961 | 41.578 | 15/15 | 3.82 | 9.470 | 1/15 | 1.77 |
| 200x200 | 40000 | 4028 | 71.156 | 15/15 | 1.71 | 33.638 | 3/15 | 3.55 |
| 400x400 | 160000 | 15840 | 394.429 | 15/15 | 5.54 | 123.365 | 0/15 | 3.67 |

Reading the numbers:

- Maze: from 50x50 on, time grows by about 3.3x per doubling of the side on average
  (10.9 ms -> 394 ms over three doublings, 36x), i.e. roughly linear in the node count,
  which quadruples per doubling: nets spread over the whole grid, so each wave covers a
  fixed fraction of it. Per-step noise (1.7x to 5.5x) comes from where the random
  terminals land and from rip-up rounds. The 10x10 case is slower than 20x20 because it
  is crowded: it spends its rip-up rounds and still leaves 3 nets unrouted.
- Track: grows by about 3x per doubling. It is the wrong tool for this random field: a
  trunk spanning a third of a large grid nearly always meets a blockage (or one on the
  adjacent row, which the 240 nm row pitch also rules out), so beyond 50x50 most nets
  fail with "no free track" and the time shown is mostly the cost of pricing and
  rejecting every row on both layers (plus rip-up rounds). In cells, where tracks are
  short and blockages are structured, it is the cheaper router.

Lab cells (`cargo bench --bench routers`, last table): parse, generate and route each
reference cell from its `.sym` and `.route`, best of five runs, one core, measured while
a CI run used two other cores:

| cell | generate + route ms | nets routed |
|---|---|---|
| cplsum_1 | 1.10 | 7 |
| mux2i_1 | 7.47 | 8 |
| tg_1 | 0.35 | 4 |
| tgmaj_1 | 0.47 | 5 |
| xnx2_1 | 11.98 | 8 |
| all five | 21.4 | |

All lab cells route together in about 21 ms on one core, well inside the one-second
target. mux2i_1 and xnx2_1 cost most because their first pass (no pin landings reserved)
leaves a pin unreachable and the cell is routed again with landings reserved.
