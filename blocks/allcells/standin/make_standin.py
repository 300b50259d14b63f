#!/usr/bin/env python3
"""Make stand-in "our" cells from kit cells, laid out like the real library will be.

For each name in the stand-in cells.txt, the kit cell sky130_fd_sc_hd__<name> is copied and renamed
gatelabs__<name> into a fake repository root (default build/blocks/standin):
  <root>/build/cells/<name>/<name>.gds   top cell gatelabs__<name>
  <root>/build/cells/<name>/<name>.lef   MACRO gatelabs__<name>
  <root>/cells/<name>/<name>.cdl         .SUBCKT gatelabs__<name> (kit CDL: M-cards, bare model names)
  <root>/lib/gatelabs__tt_027C_1v80.lib  library gatelabs__tt_027C_1v80 with the renamed cells
so the block flow can be proven end to end before the generator exists.
"""
import argparse, os, re, sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT = "sky130_fd_sc_hd__"
OURS = "gatelabs__"
KIT_GDS = f"{FLOW}/platforms/sky130hd/gds/sky130_fd_sc_hd.gds"
KIT_LEF = f"{FLOW}/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"
KIT_LIB = f"{FLOW}/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CDL = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"


def read_cells(path):
    out = []
    for line in open(path):
        line = line.split("#", 1)[0].strip()
        if line:
            out.append(line.split()[0])
    return out


def lib_groups(text):
    """Yield (start, end, name) of each top-level cell group in a Liberty text."""
    for m in re.finditer(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', text, re.M):
        depth, i = 0, m.end() - 1
        while True:
            c = text[i]
            if c == "{":
                depth += 1
            elif c == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        yield m.start(), i + 1, m.group(1)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", required=True)
    ap.add_argument("--root", required=True)
    a = ap.parse_args()
    names = read_cells(a.cells)
    import klayout.db as kdb

    src = kdb.Layout()
    src.read(KIT_GDS)
    lef = open(KIT_LEF).read()
    lib = open(KIT_LIB).read()
    cdl = open(KIT_CDL).read()

    groups = {n: (s, e) for s, e, n in lib_groups(lib)}
    first = min(s for s, _ in groups.values())
    header = lib[:first].replace('library ("sky130_fd_sc_hd__tt_025C_1v80")',
                                 'library ("gatelabs__tt_027C_1v80")', 1)
    lib_out = [header]

    for n in names:
        kit, ours = KIT + n, OURS + n
        d = os.path.join(a.root, "build", "cells", n)
        os.makedirs(d, exist_ok=True)
        # GDS: copy the kit cell (flat) under our name
        ci = src.cell(kit)
        if ci is None:
            sys.exit(f"no kit cell {kit}")
        dst = kdb.Layout()
        dst.dbu = src.dbu
        top = dst.create_cell(ours)
        top.copy_tree(ci)
        top.flatten(True)
        dst.write(os.path.join(d, n + ".gds"))
        # LEF
        m = re.search(rf"^MACRO {kit}\n.*?^END {kit}\n", lef, re.M | re.S)
        macro = m.group(0).replace(kit, ours)
        with open(os.path.join(d, n + ".lef"), "w") as f:
            f.write('VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n' + macro + "\nEND LIBRARY\n")
        # CDL
        m = re.search(rf"^\.SUBCKT {kit} .*?^\.ENDS {kit}\n", cdl, re.M | re.S)
        cd = os.path.join(a.root, "cells", n)
        os.makedirs(cd, exist_ok=True)
        with open(os.path.join(cd, n + ".cdl"), "w") as f:
            f.write(f"* stand-in: kit {kit} renamed\n" + m.group(0).replace(kit, ours))
        s, e = groups[kit]
        lib_out.append("\n" + lib[s:e].replace(kit, ours) + "\n")
    lib_out.append("}\n")
    os.makedirs(os.path.join(a.root, "lib"), exist_ok=True)
    with open(os.path.join(a.root, "lib", "gatelabs__tt_027C_1v80.lib"), "w") as f:
        f.write("".join(lib_out))
    print(f"stand-in cells {' '.join(names)} -> {a.root}")


if __name__ == "__main__":
    main()
