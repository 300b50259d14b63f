"""Uniqueness check: XOR a cell against every kit cell with the same frame size, frames
aligned at their lower-left corners, on merged diff, poly, li1 and met1.

usage: xor_kit.py CELL_GDS TOP KIT_GDS
prints: SIGNOFF_RESULT {"candidates": n, "closest": {"kit_cell", "area_um2", "layers": {...}} or null}
"""
import sys

import klayout.db as db

from cellframe import emit, fail, frame, load_top, require_frame

LAYERS = {"diff": (65, 20), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def merged_regions(layout, cell, box):
    """Per named layer, the cell's merged shapes moved so the frame starts at (0, 0)."""
    shift = db.Trans(-box.left, -box.bottom)
    regions = {}
    for name, ld in LAYERS.items():
        idx = layout.find_layer(*ld)
        region = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
        regions[name] = region.merged().transformed(shift)
    return regions


def main():
    if len(sys.argv) != 4:
        fail("usage: xor_kit.py CELL_GDS TOP KIT_GDS")
    cell_gds, top_name, kit_gds = sys.argv[1:]
    layout, cell = load_top(cell_gds, top_name)
    box = require_frame(layout, cell)
    mine = merged_regions(layout, cell, box)
    kit = db.Layout()
    kit.read(kit_gds)
    um2 = kit.dbu * kit.dbu
    candidates = 0
    closest = None
    for kit_cell in kit.top_cells():
        kit_box = frame(kit, kit_cell)
        if kit_box is None or (kit_box.width(), kit_box.height()) != (box.width(), box.height()):
            continue
        candidates += 1
        theirs = merged_regions(kit, kit_cell, kit_box)
        layers = {n: round((mine[n] ^ theirs[n]).area() * um2, 6) for n in LAYERS}
        area = round(sum(layers.values()), 6)
        if closest is None or area < closest["area_um2"]:
            closest = {"kit_cell": kit_cell.name, "area_um2": area, "layers": layers}
    emit({"candidates": candidates, "closest": closest})


main()
