# DELIBERATE TEST BUG (a planted fault, tests/faults/faults.toml: allcells-abutted-moved-u12_fa28_1).
# Breaks: the abutted rows of group 1 (xnx8_1 ha_1 fa28_1 fa28_2 tgmaj_1) in the routed DEF of a
# finished `blocks/allcells/run.sh abutted` run: instance u12_fa28_1, third in the group's R0 row,
# moved one site (0.46 um) right, so a 0.46 um gap opens after u11_ha_1 and u12_fa28_1 overlaps
# u13_fa28_2 by 0.46 um. Only its placement changes: its wires are not moved with it.
# Must be caught by: abutted rows, group 1 (flow.py --abut --judge-def on the changed DEF), naming
# u12_fa28_1.
# Target: work/orfs/results/sky130hd/allcells/base/6_final.def
"""Run as `python allcells_abutted_move_u12_fa28_1.py <6_final.def>`: changes the file in place,
prints one line."""
import re
import sys

INST, SITE_UM = "u12_fa28_1", 0.46

path = sys.argv[1]
text = open(path).read()
units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
if not units:
    sys.exit(f"{path}: no UNITS DISTANCE MICRONS line")
dx = round(SITE_UM * int(units.group(1)))
pattern = r"(^\s*-\s+%s\s+\S+\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*)(-?\d+)" % re.escape(INST)
found = re.findall(pattern, text, re.M)
if len(found) != 1:
    sys.exit(f"{path}: {len(found)} placed components named {INST}, want 1")
text = re.sub(pattern, lambda m: m.group(1) + str(int(m.group(2)) + dx), text, count=1, flags=re.M)
open(path, "w").write(text)
print(f"{path}: {INST} moved right by {dx} DEF units ({SITE_UM} um, one unithd site), "
      f"x {found[0][1]} -> {int(found[0][1]) + dx}")
