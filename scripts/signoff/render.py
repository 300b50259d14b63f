"""Render a cell to PNG for students: li1 (the layer they route) in a colour and fill of its
own above diffusion and poly, met1 translucent above it, pin names centred on their li1
shapes at a size readable at the picture's width, optional DRC markers drawn as thick red
frames on top. Other layers keep the kit's KLayout colours.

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
# Layers of the picture only, for the labels drawn as polygons.
LABEL_HALO = (1001, 0)
LABEL_GLYPHS = (1002, 0)
LI1 = (67, 20)
PIN_LABELS = (67, 5)
RAIL_LABELS = (68, 5)
# KLayout dither pattern numbers.
SOLID, HOLLOW, SPARSE_HATCH = 0, 1, 9
# Drawn bottom to top, in the order of KLayout's layer list. (layer, datatype), name,
# style: None keeps the kit's colours and fill; otherwise (frame, fill, dither pattern,
# frame width).
# Implants, areaids and boundaries only clutter a picture of the wiring and are left out.
LAYERS = [
    ((64, 20), "nwell", ("#7f7f7f", "#7f7f7f", HOLLOW, 1)),
    ((65, 20), "diff", None),
    ((65, 44), "tap", None),
    ((66, 20), "poly", None),
    (LI1, "li1", ("#a35200", "#ffb000", SOLID, 2)),
    ((66, 44), "licon1", ("#3d2600", "#3d2600", SOLID, 1)),
    ((67, 44), "mcon", ("#00007f", "#00007f", HOLLOW, 2)),
    ((68, 20), "met1", ("#0000ff", "#0000ff", SPARSE_HATCH, 2)),
    ((68, 44), "via", None),
    ((69, 20), "met2", ("#a000c0", "#a000c0", SPARSE_HATCH, 2)),
    (LABEL_HALO, "label halo", ("#ffffff", "#ffffff", SOLID, 1)),
    (LABEL_GLYPHS, "labels", ("#000000", "#000000", SOLID, 1)),
    (MARKER_LAYER, "DRC markers", ("#ff0000", "#ff0000", HOLLOW, 3)),
]
# Label capital height and the white halo around it, in pixels of the saved picture,
# whatever the cell's size.
LABEL_PX = 18
HALO_PX = 2


def kit_layers(view, lyp):
    """(layer, datatype) -> the kit's layer properties, read into `view` (which then knows
    the kit's own fill patterns)."""
    view.load_layer_props(lyp)
    return {(p.source_layer, p.source_datatype): p.dup() for p in view.each_layer()}


def draw_labels(layout, top, um_per_px):
    """The pin and rail names as filled glyphs LABEL_PX high on a white halo (KLayout's own
    text rendering is a thin line, lost over the layers at a picture's scale): pin names
    centred on their point (on the pin's li1), rail names starting at theirs. Only the
    in-memory copy the picture is drawn from changes; the label layers themselves are not
    shown."""
    font = db.TextGenerator.default_generator()
    height_dbu = LABEL_PX * um_per_px / layout.dbu
    # A glyph's capitals fill 7 of the font's 8 rows.
    mag = height_dbu * layout.dbu / (font.height() * font.dbu() * 7 / 8)
    halo = int(round(HALO_PX * um_per_px / layout.dbu))
    glyphs = db.Region()
    for ld, centred in ((PIN_LABELS, True), (RAIL_LABELS, False)):
        index = layout.find_layer(*ld)
        if index is None:
            continue
        # Through the hierarchy: a DRC picture draws the cell placed in an array.
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            text = shapes.shape().text
            at = shapes.trans() * db.Point(text.x, text.y)
            region = font.text(text.string, layout.dbu, mag)
            box = region.bbox()
            dx = at.x - (box.center().x if centred else box.left)
            glyphs += region.moved(dx, at.y - box.center().y)
            shapes.next()
    halos = glyphs.sized(halo)
    for ld, region in ((LABEL_HALO, halos), (LABEL_GLYPHS, glyphs)):
        top.shapes(layout.layer(*ld)).insert(region)


def layer_node(ld, name, style, kit):
    props = lay.LayerPropertiesNode()
    props.source = "%d/%d@1" % ld
    props.name = name
    if style is None:
        theirs = kit[ld]
        props.frame_color, props.fill_color = theirs.frame_color, theirs.fill_color
        props.dither_pattern, props.width = theirs.dither_pattern, theirs.width
        return props
    frame, fill, dither, width = style
    props.frame_color, props.fill_color = int(frame[1:], 16), int(fill[1:], 16)
    props.dither_pattern, props.width = dither, width
    return props


def main():
    if len(sys.argv) not in (6, 7):
        fail("usage: render.py GDS TOP LYP MARKERS_JSON OUT_PNG [WIDTH_PX]")
    gds, top_name, lyp, markers_json, out_png = sys.argv[1:6]
    width = int(sys.argv[6]) if len(sys.argv) == 7 else 1200
    load_top(gds, top_name)  # clear error before the view gets involved

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    cellview = view.cellview(index)
    cellview.set_cell_name(top_name)
    layout = cellview.layout()
    top = layout.cell(top_name)
    marker_index = layout.layer(*MARKER_LAYER)
    for x1, y1, x2, y2 in json.loads(markers_json):
        top.shapes(marker_index).insert(db.DBox(x1, y1, x2, y2))

    box = top.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9))) + 40
    # zoom_fit keeps the aspect ratio, so the tighter of the two directions sets the scale.
    um_per_px = max(box.width() / width, box.height() / height)
    draw_labels(layout, top, um_per_px)

    kit = kit_layers(view, lyp)
    view.clear_layers()
    for ld, name, style in LAYERS:
        view.insert_layer(view.end_layers(), layer_node(ld, name, style, kit))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out_png, width, height)
    emit({"png": out_png, "width": width, "height": height})


main()
