# Grader cases of lab tgmaj_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/tgmaj_1): columns 0-1 free, then n: A (x 0.76)
# HN COUT (1.24) H CIN (1.72); p: CIN (0.76) HN COUT H A (1.72). n contacts at y = 0.42,
# p contacts at y = 2.30, gate contacts at y = 1.36.

[[case]]
name = "reference"
submission = "../../../cells/tgmaj_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A 0.20 x 0.45 um met1 island 0.10 um right of the vertical met1 wire at x 0.45-0.59:
# met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [0.69, 1.25, 0.89, 1.70] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the A nfet's diffusion (n, x 0.76) to net A is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [0.68, 0.34, 0.84, 0.50] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/tgmaj_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNA (n, gate HN, between A and COUT) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/tgmaj_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNA (n, gate HN, between A and COUT) has no place in the strips" }
total = 0.0
