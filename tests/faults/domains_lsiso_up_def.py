# DELIBERATE TEST BUG (a planted fault, tests/faults/faults.toml: domains-placement-lsiso-up).
# Breaks: the routed domains block's DEF: the VDDL cell u_lsiso (lsiso_1) moved up one double row
# (5.44 um) in COMPONENTS, still on a gatelabs_dbl row boundary but off the row of the other VDDL
# cells, so its VDDL strip is no longer under the block's one VDDL strap. Only this DEF copy changes.
# Must be caught by: placement (the domains flow's band check of the given DEF), naming u_lsiso among
# VDDL cells on several rows.
# Target: work/orfs/results/sky130hd/domains/base/6_final.def
# usage: python domains_lsiso_up_def.py DEF (changes DEF in place; plain Python)
import re
import sys

INSTANCE, DOUBLE_ROW_UM = "u_lsiso", 5.44


def main(path):
    text = open(path).read()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        sys.exit(f"{path}: no UNITS DISTANCE MICRONS line")
    dy = round(DOUBLE_ROW_UM * int(units.group(1)))
    pattern = r"(^\s*-\s+%s\s+\S+\s+\+\s+(?:FIXED|PLACED|FIRM)\s+\(\s*-?\d+\s+)(-?\d+)" % re.escape(INSTANCE)
    found = re.search(pattern, text, re.M)
    if not found:
        sys.exit(f"{path}: no placed component {INSTANCE}")
    y = int(found.group(2))
    text = text[:found.start(2)] + str(y + dy) + text[found.end(2):]
    open(path, "w").write(text)
    print(f"{path}: {INSTANCE} moved from y {y} to {y + dy} (DEF units), one double row up")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python domains_lsiso_up_def.py DEF")
    main(sys.argv[1])
