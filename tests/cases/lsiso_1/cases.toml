# Grader cases of lab lsiso_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).

[[case]]
name = "reference"
submission = "../../../cells/lsiso_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/lsiso_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/lsiso_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNI (n, gate A, between AB and VGND) has no place in the strips" }
total = 0.0

# A boxed pin: the reference source with SLEEP's gate contact closed in by a kept VPWR
# met1 cup and li1 blockages (boxed_sleep/lsiso_1.route), so no landing on SLEEP has a
# way out for a block router. The builder's pin exit check refuses it. (The first lsiso_1
# source, once kept here, routes legally since reserved landings move on.)
[[case]]
name = "boxed_sleep"
submission = "boxed_sleep"
fails = ["build"]
reason = { check = "build", contains = "SLEEP have no way out for a block router" }
