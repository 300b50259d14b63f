# Grader cases of lab fa28_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/fa28_1): strip token i at x = 0.28 + 0.24 i, n
# contacts at y = 0.42, p contacts at y = 2.30, gate contacts at y = 1.36. n tokens: SUM
# (0) SN VGND CN COUT CN VGND A ~S1 B ~S2 CIN SN (12) CN (13) S3 (14) A VGND B S3 CIN
# VGND A ~C1 B CN CIN C2 A VGND B C2 (30); p mirrors n gate for gate.

[[case]]
name = "reference"
submission = "../../../cells/fa28_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A second correct placement written by the project (alt_mirrored_path/fa28_1.sym): another
# Euler path (S3's and C2's parallel devices in another order) drawn from the other end,
# widths as the reference's, wired by `router negotiated` alone. The grader must not
# demand the reference's one answer.
[[case]]
name = "alt_mirrored_path"
submission = "alt_mirrored_path"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the carry node feeding the sum stage cut. The poly licon of the
# gate column at x 3.40 (net CN, the SN-S3 nfet and the SN-T3 pfet) is gone, so the sum
# stage never sees the carry.
[[case]]
name = "carry_to_sum_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [3.32, 1.28, 3.48, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.50 x 0.17 um met1 island 0.10 um above the met1 wire at y 1.63-1.77 (x 4.29-5.63):
# met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [4.90, 1.87, 5.40, 2.04] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the n diffusion at x 3.64 (between the CN and A gates) to net S3 is
# gone: the SN-S3 and S3-A nfets float on that side.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [3.56, 0.34, 3.72, 0.50] }]
fails = ["lvs"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/fa28_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNS (n, gate SN, between SUM and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/fa28_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNS (n, gate SN, between SUM and VGND) has no place in the strips" }
total = 0.0
