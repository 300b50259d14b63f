# Lab lsdn_1: a level down-shifter

Draw `gatelabs__lsdn_1` in the double-height frame `gatelabs_dbl` (read the lsup_1 sheet,
`labs/lsup_1/README.md`, for the frame, the VDDL well island and the met2 VDDL strip):

    X = A      (A swings 0..VPWR, 1.8 V; X swings 0..VDDL, 1.0 to 1.8 V)

## The circuit

Two inverters on VDDL, four devices. Going down needs no contention: the first
inverter's pfet has its source at VDDL, so A = VPWR (above VDDL) turns it fully off and
A = 0 turns it on; the second inverter restores the polarity. Both pfets sit in the VDDL
island (the generator draws it around every pfet on a VDDL contact, taps it in the other
row and drops VDDL from met2); the cell has no VPWR transistor at all, only the rail
passing through.

The slow corner is the pull-up: an hvt pfet with only VDDL = 1.0 V of gate drive at ss
-40 C. The reference's worst flip is 27.3 ns there (X rising), 1.4 ns at VDDL 1.2 V.

What every lab shares is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## What you decide

The n and p graphs are each a chain of two devices; one gate order can serve both. The
VDDL island must keep its distance from the cell edges and leave room for a tapped VPWR
well beside it: the build says how far to move the pfets ("the VDDL well starts ... from
the cell edge; it needs 1.46 um"), or that a tap has no room. The island and its tap, not
the four devices, decide how wide this cell is.

## Pins and checks

Pins A (input, VPWR domain) and X (output, VDDL domain). The checks are lsup_1's, with the
levels turned round: `sim` drives A to VPWR and judges X against VDDL = 1.0 V, and
`contention` sweeps A from 0 to VPWR and judges X against VDDL, with this lab's
static-current limit (`lab.toml`).

## Grading

    gatelabs build my_lsdn_1/
    gatelabs grade --lab lsdn_1 my_lsdn_1/            # a folder with lsdn_1.sym + lsdn_1.route
    gatelabs grade --lab lsdn_1 my_lsdn_1/ --json     # machine-readable
    gatelabs grade --lab lsdn_1 submissions/          # a whole class: gradebook.csv beside it
