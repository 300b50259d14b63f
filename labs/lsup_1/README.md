# Lab lsup_1: a level up-shifter across two supply domains

Draw `gatelabs__lsup_1` in the double-height frame `gatelabs_dbl` (5.44 um high, whole
0.46 um sites wide; VGND met1 rails on both outer edges, VPWR on the shared middle rail,
the low supply VDDL on met2, never on a met1 rail):

    X = A      (A swings 0..VDDL, 1.0 to 1.8 V; X swings 0..VPWR, 1.8 V)

Differential cascode voltage switch: an inverter on VDDL makes AB = !A; A pulls QB down
and AB pulls Q down through two nfet fingers each, fighting two cross-coupled VPWR pfet
loads (the load on Q is gated by QB, the load on QB by Q); an output inverter gives
X = !QB. A plain VPWR inverter cannot take A: at A = VDDL = 1.0 V its pfet is still on.
The input nfets must win against a fully-on load pfet while their gates see only VDDL,
which is what sizes them (2 x 0.65 um against 0.42 um loads in the reference).

The VDDL inverter pfet cannot sit in the VPWR well: the generator gives every pfet on a
VDDL contact its own nwell island, 1.27 um (nwell.2a) from the VPWR wells and from the
cell edges, taps it in the other row's p zone, and drops VDDL onto each VDDL contact from
the met2 strip (mcon, met1 pad, via). The VPWR wells, cut off from the kit's tap cells by
the island, get their own taps too. Supply contacts beside the middle rail are joined to
it by short li1 stubs, so signals can cross the middle rail on li1 between them.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's ten devices placed (L = 0.15 um): row 0 holds one n run
  (VGND, the AB fingers on Q, the A fingers on QB, the inverter nfet on AB, all 0.65 um)
  with the VDDL inverter pfet (1.00 um) over its gate; row 1 holds the loads (0.42 um) and
  the output inverter (p 0.84 um, n 0.65 um) to the right of the VDDL island.
- `skeleton.route`: no `router` line, so nothing is wired: it builds, with contacts,
  rails, the VDDL well, tap and drops, and pin labels, and fails LVS.

Write the router script. Q and QB must cross the middle rail (on li1: met1 is blocked by
the rail) from the input nfets in row 0 to the loads in row 1; route them first. Mind the
cross-coupling: each load's gate must reach the *opposite* node. Save the files as
`lsup_1.sym` and `lsup_1.route` in one folder and look at the result with
`gatelabs build <folder>`. A `.mag` or `.gds` is accepted too (pins on li1, VPWR/VGND on
met1, VDDL on met2).

## Running the grader

    gatelabs grade --lab lsup_1 my_lsup_1/            # a folder with lsup_1.sym + lsup_1.route
    gatelabs grade --lab lsup_1 my_lsup_1/ --json     # machine-readable
    gatelabs grade --lab lsup_1 submissions/           # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports land in
`build/grade/lsup_1/<submission>/`. This lab takes about 25 s per submission (the
contention sweep is 45 transient runs).

## The checks

| check | what it means |
|---|---|
| build | The submission becomes a GDS whose cell is `gatelabs__lsup_1`. |
| template | The `gatelabs_dbl` frame: 5.44 um high, whole sites wide, VGND rails top and bottom, VPWR in the middle, pins A and X on li1. |
| drc_magic | Magic `drc(full)` between two stacks of kit tap cells, in a two-row abutment array (flipped and mirrored copies), and between a row of single-height kit cells below and one above. |
| drc_klayout | The same three placements through the kit's KLayout deck. |
| extract | Magic extracts devices, C, and R+C. |
| lvs | netgen against `cells/lsup_1/lsup_1.cdl`; VDDL is a net of its own: an inverter pfet on VPWR, or a VDDL drop cut off, does not match. |
| sim | The R+C netlist at tt 27 C (VPWR 1.80 V) and ss 125 C (VPWR 1.60 V) with VDDL = 1.0 V, A switching 0..1.0 V, 2 ns per vector: X at full swing of VPWR (<= 10 %, >= 90 %). |
| contention | The flip sweep: ss/tt/ff at -40/27/125 C with VDDL 1.0, 1.2, 1.4, 1.6 and 1.8 V into VPWR 1.8 V, A stepping up and back, each level a 30 ns hold and then a 30 ns rest. X must reach 90 % of VPWR after A rises and 10 % after it falls, and be there at the end of each hold. Reports the worst flip time; the static current from either supply at the end of each rest, with X settled, must stay within `static_current_limit_na` of lab.toml (ten times the reference's worst). A pull-down too weak to win against the loads fails here, even where `sim` passes, and so do loads that never turn off (drawn diode-connected, say), even where X flips. |

The reference: worst flip 21 ns (falling, ss -40 C, VDDL 1.0 V; 1.1 ns at VDDL 1.2 V),
every other point under 5.3 ns; static current at most 1.1 nA (ff 125 C).
