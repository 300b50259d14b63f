# Grader cases of lab ha_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/ha_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts at y = 0.42, p contacts at y = 2.30, gate contacts at
# y = 1.36. n: VGND (0.28) SUM (0.76) VGND (1.72) | B (2.68) XN (3.16) A (3.64) COUT
# (4.12) VGND (4.60); the gate column at x 4.36 (net SUM) drives the TG pfet and the COUT
# pull-down.

[[case]]
name = "reference"
submission = "../../../cells/ha_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A second correct placement written by the project (alt_pass_left/ha_1.sym): the pass /
# TG block on the left and the inverter / stack block on the right, each read from the
# other end, widths as the reference's, wired by `router negotiated` alone. The grader
# must not demand the reference's one answer.
[[case]]
name = "alt_pass_left"
submission = "alt_pass_left"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the carry stage's select cut. The poly licon of the gate column at
# x 4.36 (net SUM) is gone, so the TG pfet and the COUT pull-down float.
[[case]]
name = "carry_gate_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [4.28, 1.28, 4.44, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.40 x 0.20 um met1 island 0.10 um left of B's met1 wire at x 1.65-1.79
# (y 0.61-1.60), at least 0.24 um from every other met1: met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [1.15, 0.97, 1.55, 1.17] }]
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
submission = "../../../labs/ha_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNA (n, gate A, between XN and B) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/ha_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNA (n, gate A, between XN and B) has no place in the strips" }
total = 0.0
