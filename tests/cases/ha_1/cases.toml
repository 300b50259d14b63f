# Grader cases of lab ha_1, run by tests/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/ha_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts at y = 0.42, p contacts at y = 2.30, gate contacts at
# y = 1.36. n: VGND (0.76) COUT (1.24) A (1.72) XN (2.20) B (2.68) SUM (3.16) AN (3.64)
# VGND (4.12); p: COUT (0.28) A (0.76) | A (1.72) SUM (2.20) B (2.68) XN (3.16)
# AN (3.64) VPWR (4.12). Gate contacts: SUM (0.52, the TG pfet; 1.00, the COUT
# pull-down), XN (1.48), B (1.96, 3.40), A (2.44, 3.88), AN (2.92).

[[case]]
name = "reference"
submission = "../../../cells/ha_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M2 fault: the carry stage's pull-down cut. The poly licon of the gate
# column at x 1.00 (net SUM, the nfet pulling COUT low while A != B) is gone, so that
# gate floats.
[[case]]
name = "carry_gate_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [0.92, 1.28, 1.08, 1.44] }]
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# A 0.45 x 0.20 um met1 island 0.10 um above the met1 wire at y 0.44-0.58
# (x 3.09-4.43): met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [3.60, 0.68, 4.05, 0.88] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the n diffusion node at x 2.20 (between the XN pass nfets) to net
# XN is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [2.12, 0.34, 2.28, 0.50] }]
fails = ["lvs"]
passes = ["build", "template", "extract"]

# The unfinished skeleton handed to students: devices, contacts, rails and pin labels,
# no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/ha_1"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }
