# Grader cases of lab lsup_2, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/lsup_2"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The unfinished skeleton handed to students: no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/lsup_2"
fails = ["lvs", "sim", "contention"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
