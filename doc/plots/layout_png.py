"""Picture of a drawn cell from build/gds/CELL.gds (run `make layout` first), written to doc/plots/CELL_layout.png."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[2]

# layer, colour, and whether it is drawn filled; devices below, wiring above
STYLE = [
    ((31, 0), 0x9cc3e6, False),   # NWell
    ((1, 0), 0x70ad47, True),     # Activ
    ((5, 0), 0xc00000, True),     # GatPoly
    ((128, 0), 0x7f3f00, True),   # PolyRes
    ((8, 0), 0x4472c4, True),     # Metal1
    ((10, 0), 0xed7d31, True),    # Metal2
    ((30, 0), 0x00b050, True),    # Metal3
    ((50, 0), 0x7030a0, True),    # Metal4
    ((67, 0), 0xbf9000, True),    # Metal5
    ((126, 0), 0x808080, False),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="iq_core", help="iq_core or bias")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--output", help="default doc/plots/CELL_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
    args.gds = args.gds or str(ROOT / "build" / "gds" / f"{args.cell}.gds")
    args.output = args.output or str(ROOT / "doc" / "plots" / f"{args.cell}_layout.png")
    if not os.path.exists(args.gds):
        sys.exit(f"{args.gds} is missing: run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, filled in STYLE:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if filled else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerProperties()
    labels.source = "*/25@1"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    # The view starts square, so the picture takes its shape from the cell itself.
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
