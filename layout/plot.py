# Comparator slice picture
import os
import sys

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
LONGEST = 1500  # pixels, the longer side


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        raise SystemExit(f"plot.py: {gds}: no such file")
    print(f"plot.py: reading {gds}")

    # draw every level of the hierarchy with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the picture's shape that of the cell
    box = view.active_cellview().cell.dbbox()
    scale = LONGEST / max(box.width(), box.height())
    width = max(1, round(scale * box.width()))
    height = max(1, round(scale * box.height()))
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, width, height)
    print(f"plot.py: wrote {png}, {width} x {height} pixels, {os.path.getsize(png) // 1024} kB, "
          f"cell {box.width():.2f} x {box.height():.2f} um")


main()
