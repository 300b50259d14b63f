# Grader cases of lab lsup_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/lsup_1, double height 5.44 um): the VDDL inverter
# pfet's source contact is at x 3.16 in row 0's p zone, where its via drop from the met2
# VDDL strip lands (via at y 2.13); the VDDL well tap is above it in row 1 (via at y 3.26).

[[case]]
name = "reference"
submission = "../../../cells/lsup_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# A second correct placement written by the project (alt_swapped_pairs/lsup_1.sym): the A
# and AB input finger pairs swapped in row 0, the loads and output inverter mirrored in
# row 1, widths as the reference's, wired by `router negotiated` alone. The grader must
# not demand the reference's one answer.
[[case]]
name = "alt_swapped_pairs"
submission = "alt_swapped_pairs"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The via joining the VDDL strip to the inverter pfet's source is gone: LVS finds the
# floating source net, and with no supply the inverter never pulls AB up after A=1, so
# X stays high where it should fall (sim) and the contention sweep never flips.
[[case]]
name = "vddl_via_cut"
made = "edit"
edits = [{ op = "remove", layer = [68, 44], box = [3.11, 2.08, 3.21, 2.18] }]
fails = ["lvs", "sim", "contention"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "Netlists do not match" }

# Input nfets narrowed (see weak_pulldown/lsup_1.sym) below their ranges: as a source, the
# build names each.
[[case]]
name = "weak_pulldown"
submission = "weak_pulldown"
fails = ["build"]
reason = { check = "build", contains = "weak_pulldown/lsup_1.sym:15: device MNQ1 (n, gate AB, between Q and VGND): total width 0.84 um over 2 fingers is outside its range 0.975..1.95 um" }

# The same handed in as a GDS: DRC-clean and wired like the reference, its widths out of
# range for LVS. It still passes the two grading corners (ss is graded at VPWR 1.6 V,
# where the loads are weaker), but not the contention sweep: at ss, VDDL 1.0 V and VPWR
# 1.8 V the pull-down loses to the loads.
[[case]]
name = "weak_pulldown_gds"
submission = "weak_pulldown"
made = "built"
fails = ["lvs", "contention"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "sim"]
reason = [
  { check = "contention", contains = "ss  -40 C VDDL 1.0 V" },
  { check = "lvs", contains = "device MNQ1 (n, gate AB, between Q and VGND): total W 0.84 um in the layout (2 fingers of 0.42 um), 1.30 um in the reference, outside its range 0.975..1.95 um" },
]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/lsup_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/lsup_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0

# The cross-coupled loads drawn diode-connected (see diode_loads/lsup_1.sym). As a source
# the build refuses it: the loads are not the lab's devices.
[[case]]
name = "diode_loads_source"
submission = "diode_loads"
fails = ["build"]
reason = { check = "build", contains = "device MPQ (p, gate QB, between Q and VPWR) has no place in the strips" }

# The same handed in as the GDS the builder makes of it: X still flips both ways with full
# swing at every sweep point, but the load of the pulled-down side never turns off, so
# VPWR feeds 28-63 uA at rest, far above the lab's 11 nA limit (once this case passed
# contention). LVS names the two load nets by Magic's own names, each with its point: the
# lower-left corners of the QB and Q diffusions of the input nfets (columns at x 2.68 and
# 1.72, diffusion from y 0.235).
[[case]]
name = "diode_loads"
submission = "diode_loads"
made = "built"
fails = ["lvs", "sim", "contention"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = [
  { check = "contention", contains = "nA at ff  125 C VDDL 1.8 V is above the lab's limit of 11 nA (45 of 45 sweep points fail)" },
  { check = "lvs", contains = "a_503_47# (at 2.515, 0.235 um)" },
  { check = "lvs", contains = "a_311_47# (at 1.555, 0.235 um)" },
]
