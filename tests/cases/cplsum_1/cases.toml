# Grader cases of lab cplsum_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/cplsum_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts (all lvt, raised) at y = 0.495, p contacts at y = 2.30,
# gate contacts at y = 1.36. n: CINN (1.24) VGND (1.72) S (2.20) | CIN (3.16) PN (3.64)
# CINN (4.12); p: CINN VPWR S over the n inverters, PN (4.12) VPWR (4.60) for the
# restorer, whose gate (net S) is the gate contact at x 4.36.

[[case]]
name = "reference"
submission = "../../../cells/cplsum_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the level restorer's gate cut. The poly licon at x 4.36 (net S)
# is gone, so the restorer pfet's gate floats instead of following S.
[[case]]
name = "restorer_gate_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [4.28, 1.28, 4.44, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.45 x 0.19 um met1 island 0.10 um above the PN wire (y 0.95-1.09, x 1.89-3.71): met1 spacing
# (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [2.80, 1.19, 3.25, 1.38] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the lvt pass pair's shared node (x 3.64) to net PN is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [3.56, 0.415, 3.72, 0.575] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/cplsum_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNI (n.lvt, gate CIN, between CINN and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/cplsum_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNI (n.lvt, gate CIN, between CINN and VGND) has no place in the strips" }
total = 0.0
