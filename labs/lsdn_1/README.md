# Lab lsdn_1: a level down-shifter

Draw `gatelabs__lsdn_1` in the double-height frame `gatelabs_dbl` (read the lsup_1 sheet,
`labs/lsup_1/README.md`, for the frame, the VDDL well island and the met2 VDDL strip):

    X = A      (A swings 0..VPWR, 1.8 V; X swings 0..VDDL, 1.0 to 1.8 V)

Two inverters on VDDL. Going down needs no contention: the first inverter's pfet has its
source at VDDL, so A = VPWR (above VDDL) turns it fully off and A = 0 turns it on; the
second inverter restores the polarity. Both pfets sit in the VDDL island (the generator
draws it around every pfet on a VDDL contact, taps it in row 1 and drops VDDL from met2);
the cell has no VPWR transistor at all, only the rail passing through.

The slow corner is the pull-up: an hvt pfet with only VDDL = 1.0 V of gate drive at ss
-40 C. The reference's worst flip is 27.3 ns there (X rising), 1.4 ns at VDDL 1.2 V.

Start from `skeleton.sym` / `skeleton.route` (their grammar, with worked examples:
[docs/format.md](../../docs/format.md)), save your files as `lsdn_1.sym` and
`lsdn_1.route`, and grade with

    gatelabs grade --lab lsdn_1 my_lsdn_1/

The checks are lsup_1's, with the levels turned round: `sim` drives A to VPWR and judges
X against VDDL = 1.0 V, and `contention` sweeps A from 0 to VDDH and X against VDDL.
