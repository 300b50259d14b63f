"""Shared helpers for the sign-off KLayout scripts: loading a top cell and finding its
placement frame (the abutment box), plus the one-line JSON result protocol."""
import json
import sys

import klayout.db as db

KIT_ROW_HEIGHT = 2720  # nm, unithd row: one kit row
# Layers that carry the abutment box, best first: our prBoundary, the kit's
# areaid.standardc (right for the kit's double-height cells too), the kit's 236/0.
FRAME_LAYERS = [(235, 4), (81, 4), (236, 0)]
MET1 = (68, 20)
RAIL_HALF_WIDTH = 240  # met1 rails are 0.48 um wide and centred on the frame edge


def fail(message):
    """Report a clean error the Rust side turns into SignoffError::Script."""
    print("SIGNOFF_ERROR " + message)
    sys.exit(2)


def emit(result):
    print("SIGNOFF_RESULT " + json.dumps(result))


def load_top(path, top):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as e:  # klayout raises RuntimeError with a readable message
        fail("cannot read %s: %s" % (path, e))
    if not layout.has_cell(top):
        fail("top cell %s not in %s" % (top, path))
    return layout, layout.cell(top)


def frame(layout, cell):
    """The cell's abutment box in dbu, or None when nothing marks it."""
    for ld in FRAME_LAYERS:
        idx = layout.find_layer(*ld)
        if idx is not None:
            box = cell.bbox_per_layer(idx)
            if not box.empty():
                return box
    idx = layout.find_layer(*MET1)
    if idx is None or cell.bbox_per_layer(idx).empty():
        return None
    rails = cell.bbox_per_layer(idx)
    return db.Box(rails.left, rails.bottom + RAIL_HALF_WIDTH, rails.right, rails.top - RAIL_HALF_WIDTH)


def copy_into(target, source_cell, name):
    """A copy of `source_cell` and everything under it in `target`, named `name`."""
    cell = target.create_cell(name)
    cell.copy_tree(source_cell)
    return cell


def trans(x, y0, box, vflip, hflip):
    """Transformation (rotation code 0 = R0, 2 = R180) putting a cell whose frame is `box` with its frame's lower-left at
    (x, y0), mirrored about the horizontal axis (vflip) and/or the vertical one (hflip)."""
    dx = x + box.right if hflip else x - box.left
    dy = y0 + box.top if vflip else y0 - box.bottom
    if hflip and vflip:
        return db.Trans(2, False, dx, dy)
    if hflip:
        return db.Trans(2, True, dx, dy)
    return db.Trans(0, vflip, dx, dy)


def require_frame(layout, cell):
    box = frame(layout, cell)
    if box is None:
        fail("cell %s has no boundary layer and no met1 rails to find its frame" % cell.name)
    return box
