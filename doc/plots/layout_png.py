"""Picture of the drawn iq_core from build/gds/iq_core.gds (run `make layout` first), written to doc/plots/iq_core_layout.png."""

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
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "iq_core.gds"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "iq_core_layout.png"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()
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
    view.zoom_fit()

    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output} ({args.width} x {height} px)")


if __name__ == "__main__":
    main()
