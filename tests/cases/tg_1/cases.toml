# Grader cases of lab tg_1, run by tests/integration/grade_cases.rs.
#
# A case is either a committed submission (`submission`, relative to this folder) or
# made at test time from the built reference cells/tg_1 (`made`):
#   made = "edit": the reference GDS flattened and changed by `edits` (signoff::edit_gds;
#                  layer = [layer, datatype], box in um), saved as gatelabs__tg_1.gds
#   made = "mag":  the reference read by Magic and saved as the .mag `file`; with
#                  mask_hints (the default) its implant layers are kept as drawn,
#                  without them Magic regenerates implants around each diffusion
#                  (`mag_extra`: lines added before its labels); with `submission` too,
#                  the .mag is written beside that folder's files
#   made = "kit":  kit cell `kit_cell` flattened and renamed gatelabs__tg_1 (made from
#                  the kit at test time, never committed)
# or made at test time from a committed `submission` folder:
#   made = "appended": the folder with the line `append` added at the end of its .route
#   made = "built":    the folder's .sym and .route built by the project's builder (without
#                      the lab's device list) and handed in as gatelabs__tg_1.gds, so the
#                      later checks judge what the build check would have refused
# `fails` lists checks that must fail, `passes` checks that must pass, `reason` (one
# `{ check, contains }` or a list) text the named check's reason (or details) must
# contain, `total` the total score the grade must come to, and `quality` text every
# quality sub-score's reason must contain.

[[case]]
name = "reference"
submission = "../../../cells/tg_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

[[case]]
name = "reference_mag"
made = "mag"
file = "gatelabs__tg_1.mag"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# Drawn in Magic without full-width implant bands: Magic draws nsdm/psdm/hvtp tight
# around each diffusion, too close to the kit tap's bands (only the KLayout deck checks it)
# and to every kit cell's (the template's edge screen says which band is off).
[[case]]
name = "mag_tight_implants"
made = "mag"
file = "gatelabs__tg_1.mag"
mask_hints = false
fails = ["template", "drc_klayout"]
passes = ["build", "drc_magic", "extract", "lvs", "sim"]
reason = [
  { check = "template", contains = "left edge: nsdm drawn at y 0.110-0.780 um would break abutment" },
  { check = "drc_klayout", contains = "nsdm.1" },
]

[[case]]
name = "bad_syntax"
submission = "bad_syntax"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]
reason = { check = "build", contains = "bad_syntax/tg_1.sym:6: expected strip kind" }

[[case]]
name = "wrong_top"
submission = "wrong_top"
fails = ["build"]
reason = { check = "build", contains = "top cell is gatelabs__tgate; the lab expects `gatelabs__tg_1`" }

# Magic names a cell after its file: a .mag is graded whatever its file name.
[[case]]
name = "mag_any_name"
made = "mag"
file = "thin.mag"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]
reason = { check = "build", contains = "converted by Magic from thin.mag" }

# A .mag placing a cell that is not handed in: a sentence naming the file and the cell.
[[case]]
name = "mag_missing_cell"
made = "mag"
file = "thin.mag"
mag_extra = "use missing_cell missing_cell_0\ntimestamp 0\ntransform 1 0 100 0 1 100\nbox 0 0 10 10"
fails = ["build"]
reason = { check = "build", contains = "thin.mag uses cell `missing_cell`, but Magic found no readable missing_cell.mag in" }

# A folder with the lab's .sym and a .mag: the .sym is graded and the .mag named in a warning.
[[case]]
name = "sym_and_mag"
submission = "../../../cells/tg_1"
made = "mag"
file = "thin.mag"
passes = ["build"]
reason = { check = "build", contains = "holds thin.mag as well as tg_1.sym: graded tg_1.sym" }

# A 0.10 um met1 sliver 0.10 um beside the A wire: too narrow, too close, too small.
[[case]]
name = "m1_sliver"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [0.45, 1.20, 0.55, 1.60] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.1" }

# The licon joining the nfet's left diffusion to net A is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [0.20, 0.34, 0.36, 0.50] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# An li1 bridge joins the A and Y wires: framed and DRC-clean, but two pins on one net, so
# extraction fails. Extraction is the first failing check, and the quality score names it.
[[case]]
name = "pins_shorted"
made = "edit"
edits = [{ op = "add", layer = [67, 20], box = [0.30, 0.255, 0.74, 0.425] }]
fails = ["extract", "lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout"]
quality = "not run: extract failed"

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/tg_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = [
  { check = "build", contains = "skeleton.sym:21: device MN (n, gate EN, between A and Y) has no place in the strips" },
  { check = "build", contains = "skeleton.sym:22: device MP (p, gate EN_B, between Y and A) has no place in the strips" },
  { check = "lvs", contains = "not run" },
]
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/tg_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MN (n, gate EN, between A and Y) has no place in the strips" }
total = 0.0

# EN and EN_B swapped on the gates: the strips realize neither device of the lab, and the
# build says where each would share a poly line with its partner.
[[case]]
name = "swapped_enable"
submission = "swapped_enable"
fails = ["build"]
reason = [
  { check = "build", contains = "tg_1.cdl:3: device MN (n, gate EN, between A and Y) has no place in the strips; the p strip on line 8 has gate EN in column 4: put it in column 4 of the n strip to share that poly" },
  { check = "build", contains = "swapped_enable/tg_1.sym:7: the n device at column 2 (gate EN_B, between A and Y) is not in the device list" },
]

# The same swapped gates handed in as a GDS: never conducts while enabled. Every checked
# vector must be reached from one that drives Y the other way, so a held charge cannot pass.
[[case]]
name = "swapped_enable_gds"
submission = "swapped_enable"
made = "built"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "sim", contains = "A=1 EN=1 EN_B=0 (after A=0 EN=1 EN_B=0): Y =" }

# The pfet MP's width against its range 0.48..0.96 um: 5 nm past either end fails, as a
# source (the build) and as a GDS (LVS); exactly at either end passes both.
[[case]]
name = "pfet_below_range"
submission = "pfet_below_range"
fails = ["build"]
reason = { check = "build", contains = "pfet_below_range/tg_1.sym:9: device MP (p, gate EN_B, between Y and A): total width 0.475 um is outside its range 0.48..0.96 um" }

[[case]]
name = "pfet_above_range"
submission = "pfet_above_range"
fails = ["build"]
reason = { check = "build", contains = "pfet_above_range/tg_1.sym:9: device MP (p, gate EN_B, between Y and A): total width 0.965 um is outside its range 0.48..0.96 um" }

[[case]]
name = "pfet_at_low_end"
submission = "pfet_at_low_end"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

[[case]]
name = "pfet_at_high_end"
submission = "pfet_at_high_end"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

[[case]]
name = "pfet_below_range_gds"
submission = "pfet_below_range"
made = "built"
fails = ["lvs"]
passes = ["build", "template", "extract"]
reason = { check = "lvs", contains = "device MP (p, gate EN_B, between Y and A): total W 0.475 um in the layout, 0.64 um in the reference, outside its range 0.48..0.96 um" }

[[case]]
name = "pfet_above_range_gds"
submission = "pfet_above_range"
made = "built"
fails = ["lvs"]
passes = ["build", "template", "extract"]
reason = { check = "lvs", contains = "device MP (p, gate EN_B, between Y and A): total W 0.965 um in the layout, 0.64 um in the reference, outside its range 0.48..0.96 um" }

[[case]]
name = "pfet_at_low_end_gds"
submission = "pfet_at_low_end"
made = "built"
passes = ["build", "template", "extract", "lvs"]
reason = { check = "lvs", contains = "accepted: device MP (p, gate EN_B, between Y and A): total W 0.48 um in the layout, 0.64 um in the reference, inside its range 0.48..0.96 um" }

[[case]]
name = "pfet_at_high_end_gds"
submission = "pfet_at_high_end"
made = "built"
passes = ["build", "template", "extract", "lvs"]
reason = { check = "lvs", contains = "inside its range 0.48..0.96 um" }

# The nfet 0.52 um wide instead of 0.42 um: a width inside its range 0.36..0.63 um is the
# student's choice; LVS accepts it and says so.
[[case]]
name = "wide_nfet"
submission = "wide_nfet"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]
reason = { check = "lvs", contains = "accepted: device MN (n, gate EN, between A and Y): total W 0.52 um in the layout, 0.42 um in the reference, inside its range 0.36..0.63 um" }

# The licon of the pfet's A diffusion is gone: the pfet floats on that side. The devices
# are wired differently, which LVS must say before any pin matching.
[[case]]
name = "floating_pfet_diffusion"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [1.15, 2.21, 1.33, 2.39] }]
fails = ["lvs"]
passes = ["build", "template", "extract"]
reason = { check = "lvs", contains = "the devices are wired differently" }

# A declared pin on no device: the error cites the `pins` line, not line 1.
[[case]]
name = "pin_off_device"
submission = "pin_off_device"
fails = ["build"]
reason = { check = "build", contains = "pin_off_device/tg_1.sym:5: pin `Z` is not on any device" }

# A 1 mm met1 wire far to the right of the cell: outside the frame, so the template fails.
[[case]]
name = "shape_outside_frame"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [10.0, 1.0, 1010.0, 1.5] }]
fails = ["template"]
passes = ["build"]
reason = { check = "template", contains = "met1 shape (10.000, 1.000)-(1010.000, 1.500) um outside the cell frame" }

# `order A A Y`: refused when the script is read, naming the file and line.
[[case]]
name = "ordered_twice"
submission = "ordered_twice"
fails = ["build"]
reason = { check = "build", contains = "ordered_twice/tg_1.route:3: net `A` is ordered twice" }

# A routing failure reports positions in um (as the script is written), not grid indices.
[[case]]
name = "route_error_um"
submission = "route_error_um"
fails = ["build"]
reason = { check = "build", contains = "net A: terminals li1 (0.28 0.34) and li1 (1.24 2.38) separated; blocked by" }

# The worked example of docs/labs_worked.md (tests/integration/docs_labs.rs checks the
# page shows this source): both devices in one split column, n 0.42 um and p 0.62 um, with
# `router negotiated` alone; 3 sites, one fewer than the reference.
[[case]]
name = "worked_split"
submission = "worked_split"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "lvs", contains = "accepted: device MP (p, gate EN_B, between Y and A): total W 0.62 um in the layout, 0.64 um in the reference, inside its range 0.48..0.96 um" }
total = 8.0
