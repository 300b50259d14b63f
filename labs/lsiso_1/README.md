# Lab lsiso_1: a level up-shifter with an isolation clamp

lsup_1's shifter (read its sheet, `labs/lsup_1/README.md`, first) with the output
inverter replaced by a NOR of QB and SLEEP:

    X = A & !SLEEP      (A from VDDL; SLEEP and X on VPWR)

## The circuit

While the VDDL domain is powered down its outputs float, and so would the shifter's
internal nodes; SLEEP, from the always-on VPWR domain, forces X to 0 meanwhile. The NOR's
nfets sit in parallel on X, its pfets in series through the node M (which needs no
contact). Its Liberty entry is both a level shifter (`level_shifter_type : "LH"`, A's
`input_signal_level : "VDDL"`) and an isolation cell (`isolation_cell_enable_pin` on
SLEEP, which relates to VPWR).

What every lab shares is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## What you decide

As in lsup_1 (the input nfets need two fingers at least; the VDDL island's distances),
with the NOR's four devices in place of the inverter. `build` asks that a block router
can get out of every signal pin (a via2 up, or a met1 track to a cell edge;
`Layout::pin_exit`): a pin closed in by other nets' met1 fails there, saying "have no way
out for a block router". The first layout of this cell put SLEEP's gate contact between
X's and QB's met1, under the VDDL strip, and OpenROAD could not route a block with it.

## Pins and checks

Pins A (input, VDDL domain), SLEEP (input, VPWR domain) and X (output, VPWR). The checks
are lsup_1's. `sim` drives A to VDDL = 1.0 V and SLEEP to VPWR over all four vectors;
`contention` holds SLEEP at 0 and sweeps A, with this lab's static-current limit
(`lab.toml`). The reference's worst flip is 21.2 ns (ss -40 C, VDDL 1.0 V), its worst
static current 1.1 nA.

## Grading

    gatelabs build my_lsiso_1/
    gatelabs grade --lab lsiso_1 my_lsiso_1/            # a folder with lsiso_1.sym + lsiso_1.route
    gatelabs grade --lab lsiso_1 my_lsiso_1/ --json     # machine-readable
    gatelabs grade --lab lsiso_1 submissions/           # a whole class: gradebook.csv beside it
