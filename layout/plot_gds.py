"""Render each drawn block's GDS as a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"
)


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, True)
    if not os.path.isfile(LAYER_PROPERTIES):
        raise SystemExit(f"layer properties not found: {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    cell = view.active_cellview().cell
    if cell is None or cell.bbox().empty():
        raise SystemExit(f"{gds} has no drawn top cell")
    box = cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder for the PNGs")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for gds in args.gds:
        if not os.path.isfile(gds):
            raise SystemExit(f"missing layout: {gds}")
        name = os.path.splitext(os.path.basename(gds))[0]
        render(gds, os.path.join(args.out, name + ".png"), args.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
