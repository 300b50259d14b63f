# Grader cases of lab mux2i_1, run by tests/integration/grade_cases.rs (format: see tests/cases/tg_1).
#
# Reference geometry (built from cells/mux2i_1): diffusion contacts on x = 0.28, 0.76,
# 1.24 (inverters) and 2.20, 2.68, 3.16 (the two TGs), n contacts at y = 0.42, p contacts
# at y = 2.30, gate contacts at y = 1.36. n: Y VGND SB | A1 M A0; p: Y VPWR SB | A0 M A1.

[[case]]
name = "reference"
submission = "../../../cells/mux2i_1"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A second correct placement written by the project (alt_tgs_left/mux2i_1.sym): the TGs
# on the left and the inverters on the right, each segment mirrored, widths as the
# reference's, wired by `router negotiated` alone. The grader must not demand the
# reference's one answer.
[[case]]
name = "alt_tgs_left"
submission = "alt_tgs_left"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim"]

# A0 and A1 exchanged (symbolic source, wired as the reference): the TG devices sit
# between the wrong nets, which the build names.
[[case]]
name = "swapped_inputs"
submission = "swapped_inputs"
fails = ["build"]
reason = [
  { check = "build", contains = "mux2i_1.cdl:7: device MN1 (n, gate S, between A1 and M) has no place in the strips" },
  { check = "build", contains = "swapped_inputs/mux2i_1.sym:8: the n device at column 10 (gate S, between A0 and M) is not in the device list" },
]

# The same handed in as a GDS: the same circuit with two pins renamed, so netgen matches
# the devices but not the pins, and Y is wrong whenever A0 != A1.
[[case]]
name = "swapped_inputs_gds"
submission = "swapped_inputs"
made = "built"
fails = ["lvs", "sim"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "pin: layout `A0` vs reference `A1`" }

# NPC back where it was before the abutment rule (tech::NPC_BAND): one full-width band on
# the gate contacts, y 1.175-1.545 um, instead of the template band 0.975-1.345 um. Beside
# most kit cells the merged NPC necks to 0.17-0.20 um (npc.1 is 0.27 um); taps and copies
# of itself hide it, so only the template's edge screen and the kit cells in the abutment
# array show it (Magic drc(full) does not check drawn NPC).
[[case]]
name = "npc_old_band"
made = "edit"
edits = [
  { op = "remove", layer = [95, 20], box = [0.0, 0.0, 3.68, 2.72] },
  { op = "add", layer = [95, 20], box = [0.0, 1.175, 3.68, 1.545] },
]
fails = ["template", "drc_klayout"]
passes = ["build", "drc_magic", "extract", "lvs", "sim"]
reason = [
  { check = "template", contains = "right edge: npc drawn at y 1.175-1.545 um would break abutment" },
  { check = "drc_klayout", contains = "abutment array: npc.1" },
]

# A 0.25 x 0.36 um met1 island 0.05 um right of the vertical SB wire (x 1.41-1.55) and
# 0.025 um below A0's corner patch (y 1.885): met1 spacing (m1.2 is 0.14 um), no short.
[[case]]
name = "m1_spacing"
made = "edit"
edits = [{ op = "add", layer = [68, 20], box = [1.60, 1.50, 1.85, 1.86] }]
fails = ["drc_magic", "drc_klayout"]
passes = ["build", "template", "extract", "lvs", "sim"]
reason = { check = "drc_klayout", contains = "m1.2" }

# The licon joining the A1 nfet's diffusion (column x = 2.20) to net A1 is gone.
[[case]]
name = "no_contact"
made = "edit"
edits = [{ op = "remove", layer = [66, 44], box = [2.12, 0.34, 2.28, 0.50] }]
fails = ["lvs", "sim"]
passes = ["build", "template", "extract"]

# The skeleton handed to students, as shipped: its strips are empty, so the build names
# every device of the lab as missing and no later check runs; nothing scores.
[[case]]
name = "skeleton"
submission = "../../../labs/mux2i_1"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "skeleton.sym:21: device MNS (n, gate S, between SB and VGND) has no place in the strips" }
total = 0.0

# The skeleton with the one line `router negotiated` added: still no device placed.
[[case]]
name = "skeleton_negotiated"
submission = "../../../labs/mux2i_1"
made = "appended"
append = "router negotiated"
fails = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
reason = { check = "build", contains = "device MNS (n, gate S, between SB and VGND) has no place in the strips" }
total = 0.0

# The kit's mux2i_1 renamed: a correct mux of another topology (no TGs). LVS must say
# the device graphs differ (device counts by model) before any pin matching.
[[case]]
name = "kit_topology"
made = "kit"
kit_cell = "sky130_fd_sc_hd__mux2i_1"
fails = ["lvs"]
passes = ["build", "template", "drc_magic", "drc_klayout", "extract"]
reason = { check = "lvs", contains = "the device graphs differ: sky130_fd_pr__nfet_01v8 " }

# The worked example of docs/labs_worked.md (tests/integration/docs_labs.rs checks the
# page shows this source): the inverters first, each run read from its SB end, then the
# pass gates (n from A1, p from A0), with `router negotiated` alone; 8 sites.
[[case]]
name = "worked"
submission = "worked"
passes = ["build", "template", "drc_magic", "drc_klayout", "extract", "lvs", "sim", "contention"]
total = 8.0
