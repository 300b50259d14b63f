# Grader cases of lab isolo_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/isolo_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The planted M3 fault: data and isolation enable swapped (X = SLEEP & !A). As a source,
# the build finds the A and SLEEP devices of the lab nowhere in the strips.
[[case]]
name = "swapped_enable"
submission = "swapped_enable"
fails = ["build"]
reason = [
  { check = "build", contains = "isolo_1.cdl:4: device MNI (n, gate A, between AN and VGND) has no place in the strips" },
  { check = "build", contains = "swapped_enable/isolo_1.sym:7: the n device at column 2 (gate SLEEP, between AN and VGND) is not in the device list" },
]

# The same fault handed in as a GDS: DRC-clean and fully wired; netgen matches the
# devices but not the pins, and X is wrong whenever A != SLEEP.
[[case]]
name = "swapped_enable_gds"
submission = "swapped_enable"
made = "built"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "pin: layout `SLEEP` vs reference `A`" }

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/isolo_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNI (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/isolo_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNI (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0
