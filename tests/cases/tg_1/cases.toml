# Grader cases of lab tg_1, run by tests/grade_cases.rs.
#
# A case is either a committed submission (`submission`, relative to this folder) or
# made at test time from the built reference cells/tg_1 (`made`):
#   made = "edit": the reference GDS flattened and changed by `edits` (signoff::edit_gds;
#                  layer = [layer, datatype], box in um), saved as gatelabs__tg_1.gds
#   made = "mag":  the reference read by Magic and saved as the .mag `file`; with
#                  mask_hints (the default) its implant layers are kept as drawn,
#                  without them Magic regenerates implants around each diffusion
# `fails` lists checks that must fail, `passes` checks that must pass, and `reason`
# (one `{ check, contains }` or a list) text the named check's reason (or details) must
# contain.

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

[[case]]
name = "wrong_top_mag"
made = "mag"
file = "tg_1.mag"
fails = ["build"]
reason = { check = "build", contains = "top cell is tg_1" }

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
fails = ["lvs"]
passes = ["build", "template", "extract"]

# The unfinished skeleton handed to students: builds, but A and Y are no pins yet.
[[case]]
name = "skeleton"
submission = "../../../labs/tg_1"
fails = ["template", "extract", "lvs", "sim"]
passes = ["build", "drc_magic", "drc_klayout"]
reason = { check = "template", contains = "no `A` label on li1" }
