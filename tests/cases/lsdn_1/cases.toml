# Grader cases of lab lsdn_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/lsdn_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/lsdn_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MN1 (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/lsdn_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MN1 (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0
