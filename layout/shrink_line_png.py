# ----------------------------------------------------------------------------
# shrink_line_png.py   Picture of the drawn line for the documents
# ----------------------------------------------------------------------------
"""Run with $PYTHON_EXE (it needs KLayout's module): shrink_line_png.py GDS PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
STRIP_HEIGHT = 90
DETAIL_HEIGHT = 420
DETAIL_UM = 48.0
LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(view, box, width, height):
    view.zoom_box(box)
    return view.get_pixels_with_options(width, height, 0, 1, 0.0, db.DBox(box))


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    whole = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)

    # the whole array above, the fold and its dummies below
    aspect = WIDTH / DETAIL_HEIGHT
    detail = db.DBox(whole.right - DETAIL_UM, whole.center().y - DETAIL_UM / aspect / 2,
                     whole.right, whole.center().y + DETAIL_UM / aspect / 2)
    strip = render(view, whole, WIDTH, STRIP_HEIGHT)
    zoom = render(view, detail, WIDTH, DETAIL_HEIGHT)

    picture = lay.PixelBuffer(WIDTH, STRIP_HEIGHT + DETAIL_HEIGHT)
    for y in range(STRIP_HEIGHT):
        for x in range(WIDTH):
            picture.set_pixel(x, y, strip.pixel(x, y))
    for y in range(DETAIL_HEIGHT):
        for x in range(WIDTH):
            picture.set_pixel(x, STRIP_HEIGHT + y, zoom.pixel(x, y))
    picture.write_png(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
