"""Render a cell to PNG with the kit layer colours, optional DRC markers drawn as thick
red frames on top.

usage: render.py GDS TOP LYP MARKERS_JSON OUT_PNG [WIDTH_PX]
MARKERS_JSON: a list of [x1, y1, x2, y2] in um.
prints: SIGNOFF_RESULT {"png": ..., "width": w, "height": h}
"""
import json
import sys

import klayout.db as db
import klayout.lay as lay

from cellframe import emit, fail, load_top

MARKER_LAYER = (1000, 0)
# Kit layers worth seeing in a cell picture; the rest (areaids, boundaries) only clutter.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (93, 44), (94, 20), (67, 5), (68, 5), (64, 5), MARKER_LAYER}


def main():
    if len(sys.argv) not in (6, 7):
        fail("usage: render.py GDS TOP LYP MARKERS_JSON OUT_PNG [WIDTH_PX]")
    gds, top_name, lyp, markers_json, out_png = sys.argv[1:6]
    width = int(sys.argv[6]) if len(sys.argv) == 7 else 1200
    load_top(gds, top_name)  # clear error before the view gets involved

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.15")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    cellview.set_cell_name(top_name)
    layout = cellview.layout()
    marker_index = layout.layer(*MARKER_LAYER)
    top = layout.cell(top_name)
    for x1, y1, x2, y2 in json.loads(markers_json):
        top.shapes(marker_index).insert(db.DBox(x1, y1, x2, y2))
    view.load_layer_props(lyp)
    view.add_missing_layers()
    for props in view.each_layer():
        shown = (props.source_layer, props.source_datatype) in SHOWN
        props.visible = shown
        if (props.source_layer, props.source_datatype) == MARKER_LAYER:
            props.name = "DRC markers"
            props.frame_color = 0xFF0000
            props.fill_color = 0xFF0000
            props.dither_pattern = 1  # hollow
            props.width = 3
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9))) + 40
    view.save_image(out_png, width, height)
    emit({"png": out_png, "width": width, "height": height})


main()
