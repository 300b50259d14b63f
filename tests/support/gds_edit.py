"""Test support (tests/integration/gds_edit.rs): write a copy of a GDS top cell (flattened, so
every edit lands in one cell) with shapes added or removed: the tests' damaged copies that
sign-off must reject, and plain copies of a single kit cell out of the kit library.

usage: gds_edit.py IN_GDS TOP OUT_GDS EDITS_JSON
EDITS_JSON: a list of {"op": "add"|"remove", "layer": L, "datatype": D, "box": [x1, y1, x2, y2]} in um;
"remove" deletes every shape on the layer that overlaps the box.
prints: SIGNOFF_RESULT {"added": n, "removed": n}
"""
import json
import os
import sys

import klayout.db as db

sys.dont_write_bytecode = True  # nothing written beside the sources
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                "scripts", "signoff"))
from cellframe import emit, fail, load_top  # noqa: E402


def main():
    if len(sys.argv) != 5:
        fail("usage: gds_edit.py IN_GDS TOP OUT_GDS EDITS_JSON")
    in_gds, top_name, out_gds, edits_json = sys.argv[1:]
    src, src_cell = load_top(in_gds, top_name)
    out = db.Layout()
    out.dbu = src.dbu
    cell = out.create_cell(top_name)
    cell.copy_tree(src_cell)
    cell.flatten(True)
    added = removed = 0
    for edit in json.loads(edits_json):
        shapes = cell.shapes(out.layer(edit["layer"], edit["datatype"]))
        box = db.DBox(*edit["box"]).to_itype(out.dbu)
        if edit["op"] == "add":
            shapes.insert(box)
            added += 1
        elif edit["op"] == "remove":
            doomed = [s for s in shapes.each_overlapping(box)]
            for s in doomed:
                shapes.erase(s)
            removed += len(doomed)
        else:
            fail("unknown edit op %r" % edit["op"])
    out.write(out_gds)
    emit({"added": added, "removed": removed})


main()
