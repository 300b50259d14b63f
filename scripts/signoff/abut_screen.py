"""Abutment screen: every side edge of every kit cell against every side edge of our
cells (and ours against each other), on the edge layers (NPC, implants, threshold
layers, nwell) with their width and spacing rules; plus the distinct kit edge profiles
and a small set of kit cells covering all of them, for the full decks to run on; plus
the edge classes of our cells, so the decks need run on one cell of each class only.

A junction is (left cell, the side it shows) | (right cell, the side it shows); a cell
shows its left side on the right when mirrored. Mirroring the whole junction changes no
rule, so four junctions per pair of cells cover every placement in one row. A cell
taller than its neighbour meets a stack of neighbours, every other one flipped, like rows.
Only geometry within a window of the edge takes part; an error counts when the junction
makes it (it is not in either side alone) and it lies within reach of the edge.

Edge class: our cells with the same rows and, on each side, the same shapes on every
drawn layer (not only the edge layers) within the class window of the edge (the widest
reach of the edge layers, nwell spacing) meet any neighbour with the same geometry at
the edge, so the decks see one junction where they would see the other.

usage: abut_screen.py KIT_GDS SPEC_JSON_FILE
SPEC_JSON: {"layers": [{"name", "gds": [l, d], "width", "space"}] (nm),
            "row_height": nm, "cells": [[gds, top], ...], "details": path}
     (the class window is the largest layer reach)
prints: SIGNOFF_RESULT {"kit_cells", "profiles", "cover", "junctions", "per_cell" (with
each of our cells' edge shapes: "edges": {side: {layer: [[y0, y1], ...]}}), "own_pairs",
"failing", "first_failures", "classes": [{"rep", "members"}] (in the given cells'
order, the first member the representative), ...};
the full list of failing junctions goes to `details` (JSON).
"""
import json
import sys
import time

import klayout.db as db

from cellframe import emit, fail, frame, load_top

FIRST_FAILURES = 40


class Cell:
    """A cell's edge windows: per side ('L', 'R') and layer, its shapes near that side,
    moved so the side is at x = 0 and the cell lies at x < 0 (shown as the left cell)."""

    def __init__(self, name, layout, cell, box, spec):
        self.name = name
        self.width = box.width()
        self.height = box.height()
        self.rows = box.height() // spec["row_height"]
        self.windows = {}
        for layer in spec["layers"]:
            idx = layout.find_layer(*layer["gds"])
            region = db.Region() if idx is None else db.Region(cell.begin_shapes_rec(idx))
            region = region.merged().transformed(db.Trans(-box.left, -box.bottom))
            reach = layer["reach"]
            for side in ("L", "R"):
                # Left side: mirror x so the left edge lands at 0 with the cell to its left.
                t = db.Trans(db.Trans.M90, 0, 0) if side == "L" else db.Trans(-self.width, 0)
                shown = region.transformed(t) & db.Region(db.Box(-3 * reach, -reach, 3 * reach, box.height() + reach))
                self.windows[(side, layer["name"])] = shown
        # Everything a junction reads of each side: kit cells whose sides look alike (most
        # do: a few dozen profiles among 884 sides) share one junction computation.
        self.side_keys = {
            side: (self.rows,) + tuple(tuple(sorted(str(p) for p in self.windows[(side, layer["name"])].each())) for layer in spec["layers"])
            for side in ("L", "R")
        }

    def keyed(self, layout, cell, box, window):
        """Sets the edge key: rows, and per side every drawn layer's shapes within
        `window` of the side (side at x = 0, as the windows)."""
        clip = db.Region(db.Box(-window, -window, window, box.height() + window))
        sides = []
        for side in ("L", "R"):
            t = db.Trans(db.Trans.M90, 0, 0) if side == "L" else db.Trans(-self.width, 0)
            shapes = []
            for idx in layout.layer_indexes():
                region = db.Region(cell.begin_shapes_rec(idx)).merged()
                near = region.transformed(db.Trans(-box.left, -box.bottom)).transformed(t) & clip
                if not near.is_empty():
                    info = layout.get_info(idx)
                    shapes.append((info.layer, info.datatype, tuple(sorted(str(p) for p in near.each()))))
            sides.append(tuple(sorted(shapes)))
        self.edge_key = (self.rows,) + tuple(sides)
        return self


def stacked(region, rows, total_rows, row_height):
    """`region` (a cell `rows` high) repeated up to `total_rows`, every other copy flipped."""
    out = db.Region()
    height = rows * row_height
    for k in range(total_rows // rows):
        if k % 2 == 0:
            out += region.transformed(db.Trans(0, k * height))
        else:
            out += region.transformed(db.Trans(db.Trans.M0, 0, (k + 1) * height))
    return out


def errors(region, layer):
    """Width and spacing errors of a merged region, as (rule, edge pair) strings."""
    merged = region.merged()
    found = set()
    for rule, pairs in (("width", merged.width_check(layer["width"])), ("space", merged.space_check(layer["space"]))):
        for pair in pairs.each():
            found.add((rule, str(pair), pair.bbox()))
    return found


def junction(left, left_side, right, right_side, layers, row_height):
    """Errors the junction left(left_side) | right(right_side) makes, per layer."""
    total_rows = max(left.rows, right.rows)
    if total_rows % left.rows or total_rows % right.rows:
        fail("%s (%d rows) and %s (%d rows) cannot stack to one height" % (left.name, left.rows, right.name, right.rows))
    found = []
    for layer in layers:
        a = stacked(left.windows[(left_side, layer["name"])], left.rows, total_rows, row_height)
        b = stacked(right.windows[(right_side, layer["name"])], right.rows, total_rows, row_height)
        b = b.transformed(db.Trans(db.Trans.M90, 0, 0))
        alone = {(r, s) for r, s, _ in errors(a, layer) | errors(b, layer)}
        reach = layer["reach"]
        # In a fixed order: a set's order changes with each process's string hashing.
        for rule, text, box in sorted(errors(a + b, layer), key=lambda e: e[:2]):
            if (rule, text) not in alone and box.left <= reach and box.right >= -reach:
                found.append({"layer": layer["name"], "rule": rule, "box_nm": [box.left, box.bottom, box.right, box.top]})
    return found


def profile(cell, side, layer):
    """A side's shapes on one layer within the layer's reach of the edge (all a junction
    can see), as a comparable value."""
    reach = layer["reach"]
    near = cell.windows[(side, layer["name"])] & db.Region(db.Box(-reach, -reach, reach, cell.height + reach))
    return tuple(sorted(str(p) for p in near.each()))


def edge_ranges(cell, side, layer):
    """The y-ranges (nm, the cell's own coordinates) of a side's shapes within the layer's
    reach of the edge, for messages."""
    reach = layer["reach"]
    near = cell.windows[(side, layer["name"])] & db.Region(db.Box(-reach, -reach, reach, cell.height + reach))
    return sorted([p.bbox().bottom, p.bbox().top] for p in near.each())


def cover(kit, layers):
    """Distinct edge profiles per layer, and a small set of kit cells showing every one
    of them (greedy: most profiles not yet shown first, ties to the smaller cell)."""
    shows = {}
    for cell in kit:
        shows[cell.name] = {(layer["name"], profile(cell, side, layer)) for side in ("L", "R") for layer in layers}
    universe = set().union(*shows.values())
    profiles = {layer["name"]: len({k for k in universe if k[0] == layer["name"]}) for layer in layers}
    by_name = {c.name: c for c in kit}
    chosen, left = [], set(universe)
    while left:
        best = max(shows, key=lambda n: (len(shows[n] & left), -by_name[n].rows, -by_name[n].width, n))
        chosen.append(by_name[best])
        left -= shows[best]
    return profiles, chosen


def edge_classes(ours):
    """Our cells grouped by edge key, in the given order; the first of each its
    representative."""
    classes = {}
    for c in ours:
        classes.setdefault(c.edge_key, []).append(c.name)
    return [{"rep": members[0], "members": members} for members in classes.values()]


def main():
    if len(sys.argv) != 3:
        fail("usage: abut_screen.py KIT_GDS SPEC_JSON_FILE")
    start = time.time()
    kit_gds, spec_path = sys.argv[1:]
    with open(spec_path) as f:
        spec = json.load(f)
    layers = spec["layers"]
    for layer in layers:
        layer["reach"] = max(layer["width"], layer["space"])
    layer_names = [layer["name"] for layer in layers]
    row_height = spec["row_height"]
    window = max(layer["reach"] for layer in layers)

    kit_layout = db.Layout()
    try:
        kit_layout.read(kit_gds)
    except Exception as e:
        fail("cannot read %s: %s" % (kit_gds, e))
    kit = []
    for c in kit_layout.top_cells():
        box = frame(kit_layout, c)
        if box is not None and box.height() % row_height == 0:
            kit.append(Cell(c.name, kit_layout, c, box, spec))
    kit.sort(key=lambda c: c.name)
    ours = []
    for gds, top in spec["cells"]:
        layout, c = load_top(gds, top)
        box = frame(layout, c)
        if box is None or box.height() % row_height:
            fail("cell %s in %s has no frame a whole number of rows high" % (top, gds))
        ours.append(Cell(top, layout, c, box, spec).keyed(layout, c, box, window))

    npc_cells = sum(1 for c in kit if not c.windows[("L", "npc")].is_empty() or not c.windows[("R", "npc")].is_empty()) if "npc" in layer_names else 0
    profiles, chosen = cover(kit, layers)

    failures = []
    junctions = 0
    per_cell = {
        c.name: {
            "kit_junctions": 0, "kit_failing": 0, "own_junctions": 0, "own_failing": 0,
            "edges": {side: {layer["name"]: edge_ranges(c, side, layer) for layer in layers} for side in ("L", "R")},
        }
        for c in ours
    }
    # Failing junctions (of four) per ordered pair of our cells, "left|right".
    own_pairs = {}
    # A junction's errors depend only on the two sides' keys (Cell.side_keys).
    seen = {}

    def found_at(other, other_side, mine, my_side):
        key = (other.side_keys[other_side], mine.side_keys[my_side])
        if key not in seen:
            seen[key] = junction(other, other_side, mine, my_side, layers, row_height)
        return seen[key]

    for mine in ours:
        stats = per_cell[mine.name]
        for others, kind in ((kit, "kit"), (ours, "own")):
            for other in others:
                for my_side in ("L", "R"):
                    for other_side in ("L", "R"):
                        # mine shows my_side to other's other_side; which is left does not matter.
                        junctions += 1
                        stats[kind + "_junctions"] += 1
                        found = found_at(other, other_side, mine, my_side)
                        if kind == "own":
                            key = "%s|%s" % (other.name, mine.name)
                            own_pairs[key] = own_pairs.get(key, 0) + (1 if found else 0)
                        if found:
                            stats[kind + "_failing"] += 1
                            failures.append({"cell": mine.name, "side": my_side, "other": other.name, "other_side": other_side, "other_rows": other.rows, "errors": found})
    with open(spec["details"], "w") as f:
        json.dump(failures, f, indent=1)
    emit({
        "kit_cells": len(kit),
        "kit_cells_with_npc_near_edges": npc_cells,
        "profiles": profiles,
        "cover": [{"name": c.name, "width_nm": c.width, "rows": c.rows} for c in chosen],
        "junctions": junctions,
        "per_cell": per_cell,
        "own_pairs": own_pairs,
        "failing": len(failures),
        "classes": edge_classes(ours),
        "first_failures": failures[:FIRST_FAILURES],
        "seconds": round(time.time() - start, 2),
    })


main()
