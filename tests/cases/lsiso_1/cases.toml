# Grader cases of lab lsiso_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/lsiso_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The unfinished skeleton handed to students: no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/lsiso_1"
fails = ["lvs", "sim", "contention"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]

# The first lsiso_1 source: SLEEP's gate between X's met1 and QB's, under the VDDL met2
# strip, so a block router has no way out of the pin (OpenROAD left a short on it in
# blocks/domains). The builder's pin exit check refuses it.
[[case]]
name = "boxed_sleep"
submission = "boxed_sleep"
fails = ["build"]
reason = { check = "build", contains = "SLEEP have no way out for a block router" }
