# Lab lsiso_1: a level up-shifter with an isolation clamp

lsup_1's shifter (read its sheet, `labs/lsup_1/README.md`, first) with the output
inverter replaced by a NOR of QB and SLEEP:

    X = A & !SLEEP      (A from VDDL; SLEEP and X on VPWR)

While the VDDL domain is powered down its outputs float, and so would the shifter's
internal nodes; SLEEP, from the always-on VPWR domain, forces X to 0 meanwhile. The NOR's
nfets sit in parallel on X, its pfets in series through the uncontacted node M (p 0.84 um,
n 0.65 um), to the right of the loads in row 1. Its Liberty entry is both a level shifter
(`level_shifter_type : "LH"`, A's `input_signal_level : "VDDL"`) and an isolation cell
(`isolation_cell_enable_pin` on SLEEP, which relates to VPWR).

Start from `skeleton.sym` / `skeleton.route` (their grammar, with worked examples:
[docs/format.md](../../docs/format.md)), save your files as `lsiso_1.sym` and
`lsiso_1.route`, and grade with

    gatelabs grade --lab lsiso_1 my_lsiso_1/

The checks are lsup_1's. `sim` drives A to VDDL = 1.0 V and SLEEP to VPWR over all four
vectors; `contention` holds SLEEP at 0 and sweeps A. The reference's worst flip is
21.2 ns (ss -40 C, VDDL 1.0 V), its worst static current 1.1 nA.

`build` also asks that a block router can get out of every signal pin (a via2 up, or a met1
track to a cell edge; `Layout::pin_exit`). SLEEP's gate sits in the last gate column so
that X's met1 does not close it in: with SLEEP between X and QB, under the VDDL strip,
OpenROAD could not route that layout. The grader's boxed example
(tests/cases/lsiso_1/boxed_sleep) closes SLEEP in with kept met1 and li1 blockages.
