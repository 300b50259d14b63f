# Grader cases of lab xnx2_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/xnx2_1): diffusion contact column k at
# x = 0.28 + 0.24 k, n contacts at y = 0.42, p contacts at y = 2.30, gate contacts at
# y = 1.36. The cross-coupled loads sit on the right: p XN (x 5.08), gate X (5.32),
# VPWR (5.56), gate XN (5.80), X (6.04).

[[case]]
name = "reference"
submission = "../../../cells/xnx2_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# The planted M1 fault: the cross-coupled gate node cut. The poly licon of the XN load's
# gate (x 5.32, net X) is gone, so that gate floats instead of following X: X keeps its
# li1 and met1, only the load pfet's gate loses it.
[[case]]
name = "xcouple_gate_cut"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [5.24, 1.28, 5.40, 1.44] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "net: layout `X` vs reference `X`" }

# A 0.40 x 0.30 um met1 island 0.10 um below the B wire (y 1.80-1.94) and 0.14 um above
# the X wire (y 1.12-1.26): met1 spacing to B (m1.2 is 0.14 um).
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [2.95, 1.40, 3.35, 1.70] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the X pull-down stacks' shared drain (n, x 1.72) to net X is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [1.64, 0.34, 1.80, 0.50] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/xnx2_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNIA (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/xnx2_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNIA (n, gate A, between AN and VGND) has no place in the strips" }
total = 0.0

# Issue 11 item 3: the 12-site shared-tail variant (12 devices), another circuit than the
# lab's 14 devices: the build names the lab's devices it lacks and its own the lab does
# not list. (That it does not route is tests/integration/route_shared_tail.rs.)
[[case]]
name = "shared_tail_12"
submission = "shared_tail_12"
fails = ["build"]
reason = [
  { check = "build", contains = "xnx2_1.cdl:9: device MNX1 (n, gate B, between X and M1) has no place in the strips" },
  { check = "build", contains = "shared_tail_12/xnx2_1.sym:13: the n device at column 4 (gate AN, between Q and VGND) is not in the device list" },
]
