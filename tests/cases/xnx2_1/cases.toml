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

# A second correct placement written by the project (alt_loads_left/xnx2_1.sym): the n run
# read from the other end (XN stacks before X stacks), the p inverter pair over gate
# columns 16 / 18 and the cross-coupled loads beyond the left end, widths as the
# reference's, wired by `router negotiated` alone. The grader must not demand the
# reference's one answer.
[[case]]
name = "alt_loads_left"
submission = "alt_loads_left"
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

# The 12-site shared-tail variant (12 devices), another circuit than the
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

# A kept met1 wire of A over the VPWR rail (fixed_met1_on_rail/xnx2_1.route) once merged
# into the rail and graded 8/8; a kept li1 one was refused only by the router, as a VPWR
# terminal blocked by A. The builder now refuses both alike, at the script's line.
[[case]]
name = "fixed_met1_on_rail"
submission = "fixed_met1_on_rail"
fails = ["build"]
reason = { check = "build", contains = "fixed_met1_on_rail/xnx2_1.route:7: the fixed met1 wire of net A at (2.00 2.50)-(2.50 2.90) um touches net VPWR's met1 at (0.00 2.48)-(6.44 2.96) um and would merge the two nets" }

[[case]]
name = "fixed_li1_on_rail"
submission = "fixed_li1_on_rail"
fails = ["build"]
reason = { check = "build", contains = "fixed_li1_on_rail/xnx2_1.route:7: the fixed li1 wire of net A at (2.00 2.65)-(2.50 2.80) um touches net VPWR's li1 at" }

# B shorted to VPWR on li1: a wire from B's gate pad (x 1.875-2.045) up into the li1
# rail. Magic once crashed in resistance extraction on the second name of the shorted
# net ("extract.tcl did not finish" and a Magic dump); now extraction finishes, names
# the short where the wire enters the rail band (met1 rail pin, y 2.48-2.96), and LVS
# runs on the netlist Magic wrote. The wire is 0.07 um from its li1 neighbours (li.3).
[[case]]
name = "b_shorted_to_vpwr"
made = "edit"
edits = [{ op = "add", layer = [67, 20], box = [1.875, 1.90, 2.045, 2.70] }]
fails = ["drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
passes = ["build", "template"]
reason = [
  { check = "extract", contains = "B and VPWR are shorted, at 1.96, 2.48 um" },
  { check = "lvs", contains = "nets that differ: B in the layout, B, VPWR in the reference" },
  { check = "sim", contains = "not run: `extract` found pins shorted together" },
]
