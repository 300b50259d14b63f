"""Where two pins that extraction found on one net meet: the shortest conducting path from
the first pin's shape to the second pin's box, and the point where it enters that box on
the second pin's layer or a layer one cut away from it. For a pin shorted to a rail (the
box of a met1 rail pin is the whole rail band, which holds the li1 rail too), that is
where the offending wire reaches the rail; a gate's poly ending in the band is no part
of the rail.

usage: short_spot.py GDS TOP SPEC_JSON
SPEC_JSON: {"conductors": {name: [layer, datatype]}, "gated": [diff name, poly name],
            "cuts": [{"cut": [layer, datatype], "joins": [[lower name], [upper name]]}],
            "from": {"layer": name or null, "box": [x0, y0, x1, y1]}, "to": {the same}}
  (um; diffusion under poly is a channel, not a conductor; a cut joins a conductor of its
  lower list to one of its upper list where it overlaps both)
prints: SIGNOFF_RESULT {"at": [x, y]} (um), or {"at": null} when no path joins the two
"""
import heapq
import json
import math
import sys

import klayout.db as db

from cellframe import emit, fail, load_top


def tiles_of(region):
    """Rectangles (boxes) covering a merged region, cut into horizontal slabs."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(piece.bbox())
    return boxes


def overlap(a, b):
    """The closed intersection of two boxes as (x0, y0, x1, y1), or None."""
    x0, y0 = max(a.left, b.left), max(a.bottom, b.bottom)
    x1, y1 = min(a.right, b.right), min(a.top, b.top)
    if x0 > x1 or y0 > y1:
        return None
    return (x0, y0, x1, y1)


def centre(o):
    return ((o[0] + o[2]) / 2.0, (o[1] + o[3]) / 2.0)


def main():
    if len(sys.argv) != 4:
        fail("usage: short_spot.py GDS TOP SPEC_JSON")
    gds, top_name, spec_json = sys.argv[1:]
    spec = json.loads(spec_json)
    layout, top = load_top(gds, top_name)
    dbu = layout.dbu

    def region(ld):
        index = layout.find_layer(ld[0], ld[1])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    def box_of(values):
        return db.DBox(*values).to_itype(dbu)

    regions = {name: region(ld) for name, ld in spec["conductors"].items()}
    diff, poly = spec["gated"]
    regions[diff] = regions[diff] - regions[poly]
    # Nodes: (layer name, box); edges: (other node, the point where the path crosses).
    nodes = []
    for name, reg in regions.items():
        nodes.extend((name, b) for b in tiles_of(reg))
    edges = [[] for _ in nodes]
    for i, (la, a) in enumerate(nodes):
        for j in range(i + 1, len(nodes)):
            lb, b = nodes[j]
            if la != lb:
                continue
            o = overlap(a, b)
            # Slabs of one polygon share an edge; a corner alone joins nothing.
            if o is not None and (o[2] > o[0] or o[3] > o[1]):
                edges[i].append((j, centre(o)))
                edges[j].append((i, centre(o)))
    for cut in spec["cuts"]:
        lower, upper = cut["joins"]
        for c in tiles_of(region(cut["cut"])):
            below = [i for i, (l, b) in enumerate(nodes) if l in lower and (b & c).area() > 0]
            above = [i for i, (l, b) in enumerate(nodes) if l in upper and (b & c).area() > 0]
            at = centre((c.left, c.bottom, c.right, c.top))
            for i in below:
                for j in above:
                    edges[i].append((j, at))
                    edges[j].append((i, at))

    start, goal = box_of(spec["from"]["box"]), box_of(spec["to"]["box"])
    start_layer, goal_layer = spec["from"]["layer"], spec["to"]["layer"]
    goal_layers = {goal_layer}
    for cut in spec["cuts"]:
        lower, upper = cut["joins"]
        if goal_layer in lower:
            goal_layers.update(upper)
        if goal_layer in upper:
            goal_layers.update(lower)
    best = {}
    queue = []
    for i, (l, b) in enumerate(nodes):
        if (start_layer is None or l == start_layer) and (b & start).area() > 0:
            at = centre(overlap(b, start))
            best[i] = 0.0
            heapq.heappush(queue, (0.0, i, at))
    while queue:
        cost, i, at = heapq.heappop(queue)
        if cost > best.get(i, math.inf):
            continue
        if (goal_layer is None or nodes[i][0] in goal_layers) and (nodes[i][1] & goal).area() > 0:
            # The point of the tile's part inside the box nearest to where the path came in.
            o = overlap(nodes[i][1], goal)
            x, y = min(max(at[0], o[0]), o[2]), min(max(at[1], o[1]), o[3])
            emit({"at": [round(x * dbu, 4), round(y * dbu, 4)]})
            return
        for j, p in edges[i]:
            step = cost + math.hypot(p[0] - at[0], p[1] - at[1])
            if step < best.get(j, math.inf):
                best[j] = step
                heapq.heappush(queue, (step, j, p))
    emit({"at": None})


main()
