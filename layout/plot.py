import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CAPTION_LAYER = (236, 5)  # a layer no cell uses, drawn only in the picture
WIDTH = 1000
PLOTS = "doc/plots"


def render(gds, png):
    name = os.path.splitext(os.path.basename(gds))[0]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)

    layout = view.cellview(index).layout()
    top = layout.top_cell()
    extent = top.dbbox()
    text_size = extent.width() / 70
    caption = db.DText(f"{name}, drawn by layout/{name}.py", db.DTrans(extent.left, extent.top + text_size))
    caption.size = text_size
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(caption)

    view.add_missing_layers()
    view.max_hier()
    margin = extent.width() / 100
    frame = db.DBox(extent.left - margin, extent.bottom - margin, extent.right + margin, extent.top + 3 * text_size)
    view.zoom_box(frame)
    height = int(WIDTH * frame.height() / frame.width())
    view.save_image(png, WIDTH, height)


def main(paths):
    if not paths:
        sys.exit("usage: plot.py build/gds/CELL.gds ...")
    os.makedirs(PLOTS, exist_ok=True)
    for gds in paths:
        if not os.path.isfile(gds):
            sys.exit(f"no layout {gds}")
        png = os.path.join(PLOTS, os.path.splitext(os.path.basename(gds))[0] + ".png")
        render(gds, png)
        if not os.path.isfile(png) or os.path.getsize(png) == 0:
            sys.exit(f"{png} was not written")
        print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
