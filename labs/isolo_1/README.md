# Lab isolo_1: an isolation cell

Draw `gatelabs__isolo_1` in the double-height frame `gatelabs_dbl` of the domain-crossing
labs (5.44 um high, whole 0.46 um sites wide, VGND met1 rails on both outer edges, VPWR on
the shared middle rail):

    X = A & !SLEEP      (clamped to 0 while SLEEP = 1)

An inverter makes AN from A; a NOR of AN and SLEEP drives X (its nfets in parallel on X, its pfets in series through the uncontacted node M). SLEEP = 1 turns the NOR's nfet on and its series pfet off: X = 0 whatever A does, which is what an isolation cell must guarantee when the domain driving A is powered down and A floats.

SLEEP is the isolation enable (as in the kit's lpflow_inputiso cells); its Liberty entry
carries `is_isolation_cell`, `isolation_cell_enable_pin` on SLEEP and
`isolation_cell_data_pin` on A. Mixing the two up gives a cell that is DRC-clean and
fully wired but clamps on the wrong pin: LVS reports the pins, and the simulation the
vectors where it matters.

## What to do

Start from the skeleton in this folder (the `.sym` and `.route` grammar, with worked
examples: [docs/format.md](../../docs/format.md)):

- `skeleton.sym`: the reference's six devices placed in row 0 of the frame: n run `AN A VGND AN X SLEEP VGND` (inverter, then the two NOR nfets sharing X), p run `AN A VPWR AN ~M SLEEP X` (inverter pfet, then the series pair), all 0.42 um n and 0.84 um p.
  Row 1 stays free.
- `skeleton.route`: no `router` line, so nothing is wired: it builds with contacts,
  rails, the supply stubs on the middle rail and pin labels, and fails LVS.

Write the router script (`router negotiated`, which routes any `order`; an `order`, and `cost`, `block` or `fixed`
lines where needed), save the files as `isolo_1.sym` and `isolo_1.route` in one folder and
look at the result with `gatelabs build <folder>`.

## Running the grader

    gatelabs grade --lab isolo_1 my_isolo_1/          # a folder with isolo_1.sym + isolo_1.route
    gatelabs grade --lab isolo_1 my_isolo_1/ --json   # machine-readable

The checks are those of the lsup_1 lab sheet (`labs/lsup_1/README.md`): build, template
(`gatelabs_dbl`), Magic and KLayout DRC between kit taps, in a flipped and mirrored
abutment array and between single-height kit rows, extraction, LVS against
`cells/isolo_1/isolo_1.cdl`, and the simulation of all four input vectors at tt 27 C and
ss 125 C against `cells/isolo_1/isolo_1.v` at full swing. `contention` has nothing to check
here (no low supply) and passes.
