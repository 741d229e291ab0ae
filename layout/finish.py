# ----------------------------------------------------------------------------
# finish.py : EXTBlock over rppd bodies, and the layout picture
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.db as db


def add_extblock(path):
    """Magic writes rppd with no EXTBlock (111/0), so its PolyRes marker (128/0) is copied there."""
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(128, 0)
    block = layout.layer(111, 0)
    for cell in layout.each_cell():
        shapes = cell.shapes(polyres)
        if not shapes.is_empty():
            cell.shapes(block).insert(db.Region(shapes))
    layout.write(path)


def picture(path, png, width):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    height = round(width * view.box().height() / view.box().width())
    view.save_image(png, width, height)


parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("--png")
parser.add_argument("--width", type=int, default=640)
args = parser.parse_args()

if args.png:
    picture(args.gds, args.png, args.width)
else:
    add_extblock(args.gds)
