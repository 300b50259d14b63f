# Grader cases of lab xnx8_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/xnx8_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts at y = 0.42, p contacts at y = 2.30, gate contacts at
# y = 1.36. n: VGND (0.28) X (0.76) VGND (1.72) | A (2.68) XN (3.16) B (3.64); p: X (0.28),
# VPWR (0.76), XN (1.72), VPWR (2.20); the feedback pfet's gate (net X) is the gate
# contact at x 1.96.

[[case]]
name = "reference"
submission = "../../../cells/xnx8_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the feedback node cut. The poly licon of the feedback pfet's gate
# (x 1.96, net X) is gone, so that gate floats instead of following X.
[[case]]
name = "feedback_gate_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [1.88, 1.28, 2.04, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.45 x 0.20 um met1 island 0.10 um above the VGND rail (met1, top at y 0.24), clear
# of the cell's own met1 wires: met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [1.40, 0.34, 1.85, 0.54] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the pass pair's shared node (n, x 3.16) to net XN is gone.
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
submission = "../../../labs/xnx8_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNA (n, gate A, between XN and B) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/xnx8_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNA (n, gate A, between XN and B) has no place in the strips" }
total = 0.0
