# Grader cases of lab fa16_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/fa16_1): strip token i at x = 0.28 + 0.24 i, n
# contacts at y = 0.42, p contacts at y = 2.30, gate contacts at y = 1.36. n tokens: VGND (0)
# HN H (2) A ~N B VGND (6) . . . B (10) A HN (12) B A HN COUT (16) H (17) CIN HN SUM CIN
# HN (22); the gate column at x 4.36 (net H) selects CIN onto COUT (n) and A onto COUT (p).

[[case]]
name = "reference"
submission = "../../../cells/fa16_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the carry stage's select cut. The poly licon of the gate column at
# x 4.36 (net H) is gone, so the carry transmission gates' nfet (CIN) and pfet (A) float.
[[case]]
name = "carry_select_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [4.28, 1.28, 4.44, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.50 x 0.17 um met1 island 0.135 um above the met1 wire at y 1.80-1.94 (x 5.23-6.11),
# one 5 nm grid step under m1.2's 0.14 um, and at least 0.14 um from every other met1 shape
# (its left end clear of the via pad at x 4.935-5.225, y up to 1.985).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [5.40, 2.075, 5.90, 2.245] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The same island at exactly 0.14 um above that wire: spacing met, every check passes
# (a floating met1 island is no device and no net to LVS).
[[case]]
name = "m1_spacing_at_rule"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [5.40, 2.08, 5.90, 2.25] }]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The licon joining the pass pair's shared node (n, x 3.16) to net HN is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [3.08, 0.34, 3.24, 0.50] }]
fails = ["lvs"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/fa16_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNA (n, gate A, between HN and B) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/fa16_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNA (n, gate A, between HN and B) has no place in the strips" }
total = 0.0
