# Lab isohi_1: an isolation cell clamping high

Draw `gatelabs__isohi_1` in the double-height frame `gatelabs_dbl` of the domain-crossing
labs (5.44 um high, whole 0.46 um sites wide, VGND met1 rails on both outer edges, VPWR on
the shared middle rail; read the lsup_1 sheet, `labs/lsup_1/README.md`, for the frame):

    X = A | SLEEP      (clamped to 1 while SLEEP = 1)

## The circuit

Six devices. A NOR of SLEEP and A makes XN (nfets in parallel on XN, pfets in series
through the node M, which needs no contact); an output inverter gives X. SLEEP = 1 forces
XN = 0 and X = 1 whatever A does.

SLEEP is the isolation enable (as in the kit's lpflow_inputiso cells); its Liberty entry
carries `is_isolation_cell`, `isolation_cell_enable_pin` on SLEEP and
`isolation_cell_data_pin` on A. Mixing the two up gives a cell that is DRC-clean and
fully wired but clamps on the wrong pin: the build names the devices that sit between the
wrong nets, LVS reports the pins of a cell drawn in Magic or another editor (a `.mag` or
`.gds`), and the simulation the vectors where it matters.

What every lab shares is in [docs/labs.md](../../docs/labs.md); the grammar of the `.sym`
and `.route` files is in [docs/format.md](../../docs/format.md).

## What you decide

`skeleton.sym` lists the six devices with their width ranges and leaves an n and a p
strip empty in each row. Each graph has exactly two odd nodes, and the six devices fit in
one row of the frame; the frame's height is fixed, so the width in sites is what the
quality score compares. There is no VDDL device here.

## Pins and checks

Pins A and SLEEP (inputs) and X (output). The checks are those of the lsup_1 sheet:
build, template (`gatelabs_dbl`), Magic and KLayout DRC between kit taps, in a flipped
and mirrored abutment array and between single-height kit rows, extraction, LVS against
`cells/isohi_1/isohi_1.cdl`, and the simulation of all four input vectors at tt 27 C and
ss 125 C against `cells/isohi_1/isohi_1.v` at full swing. `contention` has nothing to
check here (no low supply) and passes.

## Grading

    gatelabs build my_isohi_1/
    gatelabs grade --lab isohi_1 my_isohi_1/          # a folder with isohi_1.sym + isohi_1.route
    gatelabs grade --lab isohi_1 my_isohi_1/ --json   # machine-readable
