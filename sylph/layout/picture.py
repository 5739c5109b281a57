# ============================================================================
# picture.py   floorplan picture of the layout as a PNG
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, with their colours; device names come from the instance property
LAYERS = (((1, 0), 0x40a040, "Activ"), ((5, 0), 0xd04040, "GatPoly"), ((128, 0), 0x8040c0, "PolyRes"),
          ((31, 0), 0xc0c0c0, "NWell"), ((8, 0), 0x4060d0, "Metal1"), ((50, 0), 0xe0a020, "Metal4"),
          ((36, 0), 0x20a0a0, "MIM"))
NAME_PROPERTY = 1


def picture(gds, out, width=1600, height=520):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        if layout.find_layer(number, datatype) is None:
            continue
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 2
        node.name = name
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    for instance in top.each_inst():
        name = instance.property(NAME_PROPERTY)
        if name:
            box = instance.dbbox()
            annotation = lay.Annotation()
            annotation.fmt = str(name)
            annotation.p1 = box.center()
            annotation.p2 = box.center()
            annotation.style = lay.Annotation.StyleLine
            annotation.outline = lay.Annotation.OutlineDiag
            view.insert_annotation(annotation)
    view.save_image(str(out), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sylph.layout.picture", description="Draw the floorplan as a PNG.")
    parser.add_argument("--gds", default="build/gds/preamp.gds")
    parser.add_argument("--out", default="doc/layout_floorplan.png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"picture: {args.gds} not found", file=sys.stderr)
        return 1
    picture(args.gds, args.out)
    print(f"picture: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
