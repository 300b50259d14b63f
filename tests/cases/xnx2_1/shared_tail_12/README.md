# xnx2_1 with shared tails, 12 sites: does not route (missed: xnx2_1 shared-tail variant in 12 sites or fewer)

The circuit: the reference's fourteen devices with the two pull-down networks sharing their
lower nfets. Twelve devices: input inverters A (AN) and B (BN), tails P (gate A) and Q (gate AN)
to VGND, tops X-P (B), X-Q (BN), XN-P (BN), XN-Q (B), and the cross-coupled pfet loads.
X falls through B.A or BN.AN, XN through BN.A or B.AN: the same function as the reference.

## Why 12 sites is exactly full

- The n graph has four nodes of odd degree (AN, BN, P, Q), so the eight nfets need two
  diffusion runs: 2 x 8 + 2 columns, plus the three-column break between the runs: 21
  columns. A 12-site cell (5.52 um) holds 21; a 22nd contact column would need 5.60 um.
- The loads are gated by X and XN, which gate no nfet, so the load strip (`XN X VPWR XN X`
  or `X XN VPWR X XN`) must sit over the break's two gate columns. The inverter pfets sit
  over an A and a B nfet gate, three free columns away from the load strip.

`placement` below counts every n order (every split of the eight nfets into two runs, every
run order and direction, mirror images once: 176), each with both load orientations and every
legal spot for the inverter pfets (one five-column strip or two three-column strips): 256.

## What was run (all on the negotiated router, `gatelabs build`)

| run | placements | routed | nets still sharing at the end |
|---|---|---|---|
| reference script (`met1=0`), n 0.60 / p 0.64 | 256 | 0 | 4 nets in 2 placements, 5 in 2, 6 in 14, 7 in 111, 8 in 127 |
| the same at n 0.42 / p 0.42 | 256 | 0 | identical counts |
| 5 random `order`s, share 250/1000/4000, growth 110-200, met1 0/1 each | 78 of them | 0 | best 5 |
| six other `cost` lines on this placement (share 100-4000, growth 105-300, via 200-300, bend 0) | 1 | 0 | 7 or 8 |
| split gate columns (`/net`, n 0.42 / p 0.62): inverter pfets over the break, loads over two nfet gates anywhere else | 416 | 0 | 7 in 26, 8 in 390 |
| a local, uncommitted router change: every net ripped up every round, 300 rounds, growth 110/120/150 | 1 | 0 | at least 4 (A, AN, B, BN among them) |

Narrower devices change nothing: the contacts' li1 and the gate-contact row stay where they
are (contacts are stacked from the rail), so the routing channels are the same.

This folder's placement (`xnx2_1.sym`) came closest: only P/Q and X/XN still share. It is a
grader case (`cases.toml`, `shared_tail_12`) that must fail `build`; if a router change ever
routes it, the case fails and the variant should be signed off and compared again.

## An exact check of the routing grid

To tell "the router gives up" from "there is no routing", the router's grid was written as a
SAT problem (exploration only, not in the repository; z3 4.13.3 on this machine): li1 and met1 node
squares and segments on the router's grid, vias with their met1 pad along x or y, the
checker's spacing test (`route::check`: closer than the layer spacing on both axes) between
different nets and between distinct mcon cuts, pads and rails as fixed shapes, and one path
per net from its first terminal to each other one. Minimum area and open-corner rules are left
out, so the model admits more than the router does.

| placement | each net's wiring kept within one gate pitch (0.48 um) of its outermost pads | result |
|---|---|---|
| reference xnx2_1 (14 sites) | yes / no | satisfiable / satisfiable (a control: the model accepts the cell that routes) |
| this folder's (closest) | yes | **unsatisfiable** |
| the next two closest (4 and 5 nets sharing) | yes | **unsatisfiable** |
| two more (5 and 6 nets sharing) | yes | undecided in 25 min each |
| this folder's, within two gate pitches | no | undecided in 25 min |
| this folder's, anywhere in the cell | no | undecided in 50 min |

So for the three placements the router came closest on, no legal wiring exists that keeps each
net within a gate pitch of its pads. Our reading of why (not measured): one li1 track fits
below the gate-contact row (y 0.85) and one above (1.87); a via on an n contact must sit at y
0.51 (met1 spacing to the rail), so a contact under another net's li1 track can only leave by a
via on the channel floor; and both the P/Q pair (their contacts alternate along the row) and
the X/XN pair (the loads' drains and gates alternate) must cross inside the same five columns
around the break.

## What it would have been worth

Schematic netlists only (no parasitics), 0.1 ns input edges, 9.52 fF on X and XN, all 16
input-edge arcs (delay at half VDD), ngspice with the project's models:

| corner | 14 devices: worst / mean delay | 12 shared-tail: worst / mean | supply charge 12 vs 14 |
|---|---|---|---|
| tt 27 C 1.80 V | 460 / 284 ps | 451 / 274 ps | -4.5 % |
| ss -40 C 1.60 V | 732 / 423 ps | 711 / 408 ps | -4.4 % |
| ff 125 C 1.95 V | 352 / 229 ps | 345 / 222 ps | -3.4 % |

About 2 % faster and 4 % less charge, and two sites less: worth having, but not at 12 sites with
this template's channels. The 14-site cell stays the reference. (The earlier maze-router search
of 13-site placements is in docs/m1.md.)
