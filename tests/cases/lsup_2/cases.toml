# Grader cases of lab lsup_2, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/lsup_2"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/lsup_2"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/lsup_2"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0
