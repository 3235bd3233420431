"""Draw one built cell, build/layout/ladder.gds unless another is named, as a small PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/ladder.gds")
    parser.add_argument("--output", default="doc/ladder_layout.png")
    parser.add_argument("--width", type=int, default=640)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um, a detail instead of the whole cell")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if args.box:
        x1, y1, x2, y2 = (float(value) for value in args.box.split(","))
        view.zoom_box(db.DBox(x1, y1, x2, y2))
        height = int(args.width * (y2 - y1) / (x2 - x1))
    else:
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        height = int(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)


if __name__ == "__main__":
    main()
