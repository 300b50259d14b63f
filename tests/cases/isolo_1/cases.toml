# Grader cases of lab isolo_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/isolo_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The planted M3 fault: data and isolation enable swapped (X = SLEEP & !A). DRC-clean
# and fully wired; netgen matches the devices but not the pins, and X is wrong whenever
# A != SLEEP.
[[case]]
name = "swapped_enable"
submission = "swapped_enable"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "pin: layout `SLEEP` vs reference `A`" }

# The unfinished skeleton handed to students: devices, contacts, rails and pin labels,
# no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/isolo_1"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
