"""Abutment layout: bands of rows, each a sequence of cells side by side, stacked so that
every other row is flipped and neighbouring rows share a rail (so both decks run once
on every pairing the plan asks for).

A band is as many rows high as its tallest cell; a cell one row high is repeated in
every row of its band (flipped on odd rows), a taller one spans the band and must start
on an unflipped (even) row.

usage: abut_place.py KIT_GDS PLAN_JSON_FILE OUT_GDS
PLAN_JSON: {"top": name, "cells": [[gds, top], ...] (our cells; any other name is a kit
            cell), "bands": [[{"cell": name, "mirror": bool}, ...], ...]}
prints: SIGNOFF_RESULT {"top", "rows", "instances", "width_um", "height_um",
        "frames": {our cell: [width_nm, height_nm]},
        "placements": [[cell, x0, y0, x1, y1], ...] (each instance's frame, nm)}
"""
import json
import sys

import klayout.db as db

from cellframe import KIT_ROW_HEIGHT, copy_into, emit, fail, load_top, require_frame, trans


def main():
    if len(sys.argv) != 4:
        fail("usage: abut_place.py KIT_GDS PLAN_JSON_FILE OUT_GDS")
    kit_gds, plan_path, out_gds = sys.argv[1:]
    with open(plan_path) as f:
        plan = json.load(f)
    kit = db.Layout()
    try:
        kit.read(kit_gds)
    except Exception as e:
        fail("cannot read %s: %s" % (kit_gds, e))
    out = db.Layout()
    out.dbu = kit.dbu
    placed = {}  # name -> (cell in out, frame box, rows)

    def add(name, layout, source):
        if abs(layout.dbu - kit.dbu) > 1e-12:
            fail("database unit of %s differs from the kit's" % name)
        box = require_frame(layout, source)
        if box.height() % KIT_ROW_HEIGHT:
            fail("cell %s is %d nm high, not a whole number of rows" % (name, box.height()))
        placed[name] = (copy_into(out, source, name), box, box.height() // KIT_ROW_HEIGHT)

    for gds, top in plan["cells"]:
        add(top, *load_top(gds, top))
    for band in plan["bands"]:
        for item in band:
            name = item["cell"]
            if name not in placed:
                if not kit.has_cell(name):
                    fail("%s is neither one of the given cells nor a kit cell" % name)
                add(name, kit, kit.cell(name))

    top = out.create_cell(plan["top"])
    row = 0
    placements = []
    width = 0
    for band in plan["bands"]:
        rows = max(placed[item["cell"]][2] for item in band)
        x = 0
        for item in band:
            cell, box, cell_rows = placed[item["cell"]]
            if cell_rows == rows and rows > 1 and row % 2:
                fail("%s spans %d rows and would start on flipped row %d" % (item["cell"], rows, row))
            if cell_rows != rows and cell_rows != 1:
                fail("%s is %d rows high in a band of %d" % (item["cell"], cell_rows, rows))
            copies = range(rows if cell_rows == 1 else 1)
            for k in copies:
                flipped = cell_rows == 1 and (row + k) % 2 == 1
                t = trans(x, (row + k) * KIT_ROW_HEIGHT, box, flipped, item.get("mirror", False))
                top.insert(db.CellInstArray(cell.cell_index(), t))
                y = (row + k) * KIT_ROW_HEIGHT
                placements.append([item["cell"], x, y, x + box.width(), y + box.height()])
            x += box.width()
        width = max(width, x)
        row += rows
    out.write(out_gds)
    emit({
        "top": top.name,
        "rows": row,
        "instances": len(placements),
        "width_um": round(width * out.dbu, 4),
        "height_um": round(row * KIT_ROW_HEIGHT * out.dbu, 4),
        "frames": {top: [placed[top][1].width(), placed[top][1].height()] for _, top in plan["cells"]},
        "placements": placements,
    })


main()
