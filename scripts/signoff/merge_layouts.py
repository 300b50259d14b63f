"""Lay several GDS top cells, each flattened, side by side in one flat layout, so that one
run of a DRC deck checks them all (scripts/signoff/klayout_drc_many.rb splits the findings back).

usage: merge_layouts.py JOBS GAP_UM OUT_GDS TOP
JOBS: a file of lines "<gds> <top cell>". Each cell's bounding box starts GAP_UM after the
previous one's end, shifted by whole microns so that every shape stays on the grid; the merged
layout has the finest database unit of the cells.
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
    sources = [load_top(*line.split()) + (line.split()[0],) for line in open(jobs_file).read().splitlines()]
    # The finest database unit of them all, which every other one must be a whole multiple of:
    # copying into it moves no shape (a coarser unit would round an off-grid point away).
    merged = db.Layout()
    merged.dbu = min(src.dbu for src, _, _ in sources)
    for src, _, gds in sources:
        ratio = src.dbu / merged.dbu
        if abs(ratio - round(ratio)) > 1e-9:
            fail("%s: database unit %g um is no whole multiple of %g um" % (gds, src.dbu, merged.dbu))
    top = merged.create_cell(top_name)
    windows = []
    x = 0.0
    for k, (src, cell, gds) in enumerate(sources):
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
