# Grader cases of lab isohi_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/isohi_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The unfinished skeleton handed to students: devices, contacts, rails and pin labels,
# no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/isohi_1"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
