"""Lay several GDS top cells, each flattened, side by side in one flat layout, so that one
run of a DRC deck checks them all (src/signoff/batch.rs splits the findings back).

usage: merge_layouts.py JOBS GAP_UM OUT_GDS TOP
JOBS: a file of lines "<gds> <top cell>". Each cell's bounding box starts GAP_UM after the
previous one's end, shifted by whole microns so that every shape stays on the grid.
prints: SIGNOFF_RESULT [{"left": um, "right": um, "shift": um}, ...] in job order: the x
window each cell occupies in the merged layout, with half the gap on each side, and the shift
that brings it back to its own coordinates.
"""
import math
import sys

import klayout.db as db

from cellframe import emit, fail, load_top


def main():
    if len(sys.argv) != 5:
        fail("usage: merge_layouts.py JOBS GAP_UM OUT_GDS TOP")
    jobs_file, gap, out_gds, top_name = sys.argv[1], float(sys.argv[2]), sys.argv[3], sys.argv[4]
    merged = db.Layout()
    merged.dbu = 0.001
    top = merged.create_cell(top_name)
    windows = []
    x = 0.0
    for k, line in enumerate(open(jobs_file).read().splitlines()):
        gds, cell_name = line.split()
        src, cell = load_top(gds, cell_name)
        if abs(src.dbu - merged.dbu) > 1e-12:
            fail("%s: database unit %g um, not %g" % (gds, src.dbu, merged.dbu))
        part = merged.create_cell("GATELABS_MERGED_%d" % k)
        part.copy_tree(cell)
        box = part.dbbox()
        shift = float(math.floor(x - box.left))
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(shift, 0.0))))
        windows.append({"left": x - gap / 2, "right": x + box.width() + gap / 2, "shift": -shift})
        x = float(math.ceil(x + box.width() + gap))
    top.flatten(True)
    merged.write(out_gds)
    emit(windows)


main()
