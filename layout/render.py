"""Layout picture of the switch array for doc/.

Top: the whole array, devices (NWell, Activ, GatPoly), the SW tracks (Metal2)
and the TopMetal1 straps in outline; the fine units are the small devices in
the middle. Bottom: three columns by three rows at the lower-left corner,
magnified, up to Metal3, where coarse tiles meet fine ones.

Usage: $PYTHON_EXE layout/render.py build/layout/sw_array.gds doc/sw_array_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

TILE_W, TILE_H = 8.9, 4.3
OVERVIEW = [(31, 0), (1, 0), (5, 0), (10, 0), (126, 0)]
ZOOM_HIDDEN = [(49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]   # Via3 up to TopMetal1
OUTLINED = [(126, 0)]


def flat_copy(layout, cell, box, keep=None, drop=()):
    """Clip cell to box, flatten it and keep only the layers asked for."""
    copy = layout.cell(layout.clip(cell.cell_index(), box.to_itype(layout.dbu)))
    copy.flatten(False)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if (keep is not None and key not in keep) or key in drop:
            copy.clear(index)
    return copy


def main(gds, png, width=1400):
    layout = db.Layout()
    layout.read(gds)
    array = layout.top_cell()
    box = array.dbbox()
    sheet = layout.create_cell("sheet")

    # Place the overview, and the magnified corner under it. Clip the corner
    # first: a clip of the whole box may hand back the array cell itself
    corner = db.DBox(0, 0, 3 * TILE_W, 3 * TILE_H)
    zoom = flat_copy(layout, array, corner, drop=ZOOM_HIDDEN)
    overview = flat_copy(layout, array, box, keep=OVERVIEW)
    sheet.insert(db.DCellInstArray(overview.cell_index(), db.DTrans()))
    mag = box.width() / corner.width()
    place = db.DCplxTrans(mag, 0, False, 0, box.bottom - 3 - mag * corner.height())
    sheet.insert(db.DCellInstArray(zoom.cell_index(), place))

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.cellview(0).layout().assign(layout)
    view.select_cell(sheet.cell_index(), 0)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.add_missing_layers()

    # Draw the straps in outline so that the devices show through
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in OUTLINED:
            props.dither_pattern = 1
            props.width = 2
        node.next()

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    full = sheet.dbbox()
    height = int(width * full.height() / full.width()) + 20
    view.save_image(png, width, height)
    print(f"wrote {png}, {width} x {height} px, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
