# Lab lsup_1: a level up-shifter across two supply domains

Draw `gatelabs__lsup_1` in the double-height frame `gatelabs_dbl` (5.44 um high, whole
0.46 um sites wide; VGND met1 rails on both outer edges, VPWR on the shared middle rail,
the low supply VDDL on met2, never on a met1 rail):

    X = A      (A swings 0..VDDL, 1.0 to 1.8 V; X swings 0..VPWR, 1.8 V)

## The circuit

Differential cascode voltage switch, ten transistors (eight devices in the device list,
where parallel fingers merge): an inverter on VDDL makes AB = !A; A pulls QB down and AB
pulls Q down, fighting two cross-coupled VPWR pfet loads (the load on Q is gated by QB,
the load on QB by Q); an output inverter gives X = !QB. A plain VPWR inverter cannot take
A: at A = VDDL = 1.0 V its pfet is still on. The input nfets must win against a fully-on
load pfet while their gates see only VDDL, which is what sizes them: their ranges start
above what one finger holds, and far above the loads'.

The VDDL inverter pfet cannot sit in the VPWR well: the generator gives every pfet on a
VDDL contact its own nwell island, 1.27 um (nwell.2a) from the VPWR wells and from the
cell edges, taps it in the other row's p zone, and drops VDDL onto each VDDL contact from
the met2 strip (mcon, met1 pad, via). The VPWR wells, cut off from the kit's tap cells by
the island, get their own taps too. Supply contacts beside the middle rail are joined to
it by short li1 stubs, so signals can cross the middle rail on li1 between them
(docs/m3.md).

This sheet is also the reference for the other domain-crossing labs (lsup_2, lsdn_1,
lsiso_1, isolo_1, isohi_1). What every lab shares (the task, how to find a placement, how
each check and the quality score are computed) is in [docs/labs.md](../../docs/labs.md);
the grammar of the `.sym` and `.route` files is in [docs/format.md](../../docs/format.md).

## Pins

| pin | direction | domain |
|---|---|---|
| A | input | VDDL |
| X | output | VPWR |

VDDL is a supply pin on the met2 strip; VPWR and VGND are the rails.

## What you decide

`skeleton.sym` lists the eight devices with their width ranges and leaves an n and a p
strip empty in each row (`row=0`, `row=1`). Hints that leave the placement to you:

- The two input nfets' ranges start at 0.975 um: each needs two fingers at least (an n
  finger reaches 0.65 um). The VDDL pfet may take up to 1.00 um in one finger.
- The n graph is connected (every nfet has VGND) with four odd nodes; the p graph has two
  components, the VDDL pfet alone and the three VPWR pfets around VPWR.
- The VDDL pfet's island keeps 1.27 um from every VPWR well and from the cell edges, and
  the VPWR wells beside it need room for their own taps. The build says how far to move
  the VDDL pfet when the island does not fit ("the VDDL well starts ... from the cell
  edge; it needs 1.46 um"), and where a tap has no room.
- A net with contacts in both rows crosses the middle rail on li1 (met1 carries the rail):
  route such nets first. Mind the cross-coupling: each load's gate must reach the
  *opposite* node.
- A `.mag` or `.gds` is accepted too (pins on li1, VPWR and VGND on met1, VDDL on met2).

## Checks particular to this lab

| check | what it adds here |
|---|---|
| template | the `gatelabs_dbl` frame: 5.44 um high, VGND rails top and bottom, VPWR in the middle, pins A and X on li1 |
| drc_magic, drc_klayout | a third placement: between a row of single-height kit cells below and one above |
| lvs | VDDL is a net of its own: an inverter pfet on VPWR, or a VDDL drop cut off, does not match |
| sim | tt 27 C (VPWR 1.80 V) and ss 125 C (VPWR 1.60 V) with VDDL = 1.0 V, A switching 0..1.0 V: X at full swing of VPWR |
| contention | the flip sweep of docs/labs.md: 45 points, X must flip both ways with full swing at each, and the static current at the end of a 30 ns rest after each flip, with X settled, must stay within `static_current_limit_na` of `lab.toml` (ten times the reference's worst). A pull-down too weak to win against the loads fails here even where `sim` passes, and so do loads that never turn off (drawn diode-connected, say) even where X flips |

The reference: worst flip 21 ns (falling, ss -40 C, VDDL 1.0 V; 1.1 ns at VDDL 1.2 V),
every other point under 5.3 ns; static current at most 1.1 nA (ff 125 C). This lab takes
about 25 s per submission (the contention sweep is 45 transient runs).

## Grading

    gatelabs build my_lsup_1/
    gatelabs grade --lab lsup_1 my_lsup_1/            # a folder with lsup_1.sym + lsup_1.route
    gatelabs grade --lab lsup_1 my_lsup_1/ --json     # machine-readable
    gatelabs grade --lab lsup_1 submissions/          # a whole class: gradebook.csv beside it

The exit status is 0 only when every check passes. Reports land in
`build/grade/lsup_1/<submission>/`.
