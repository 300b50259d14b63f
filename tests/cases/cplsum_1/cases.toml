# Grader cases of lab cplsum_1, run by tests/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/cplsum_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts at y = 0.42, p contacts at y = 2.30, gate contacts at
# y = 1.36. n: S (0.28) PN VGND HN ~XN CIN PN H CIN (2.20);
# p: CIN (0.76) HN PN CIN ~XP H VPWR PN S (2.68).

[[case]]
name = "reference"
submission = "../../../cells/cplsum_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A 0.20 x 0.45 um met1 island 0.10 um below the CIN wire (y 0.95-1.09) and 0.06-0.08 um
# beside two vertical met1 wires: met1 spacing (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [1.85, 0.40, 2.05, 0.85] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the TG nfet's CIN side (n, x 2.20) to net CIN is gone. With H=1 and
# CIN=0 only the TG pfet is left to pull PN down: PN keeps its charge. The simulation
# passed this while each such vector followed one with the same PN (issue 17, item 1).
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [2.12, 0.34, 2.28, 0.50] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# The unfinished skeleton handed to students: devices, contacts, rails and pin labels,
# no wiring.
[[case]]
name = "skeleton"
submission = "../../../labs/cplsum_1"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }
