#!/usr/bin/env python3
"""Generates doc/figures/flow_routed.png from the flow's routed GDS."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Metal and via layers of the asap7 GDS, lowest first, with their colours
LAYERS = [(19, "#9aa0a6"), (20, "#1f77b4"), (30, "#2ca02c"), (40, "#d62728"),
          (50, "#9467bd"), (60, "#ff7f0e"), (70, "#17becf")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=900)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"plot_routed: no GDS at {args.gds}", file=sys.stderr)
        return 1

    # Load the layout and show the metals only
    print(f"plot_routed: reading {args.gds}", file=sys.stderr)
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.clear_layers()
    layout = view.cellview(0).layout()
    shown = 0
    for layer, colour in LAYERS:
        index = layout.find_layer(db.LayerInfo(layer, 0))
        if index is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/0@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
        shown += 1
    if shown == 0:
        print("plot_routed: none of the metal layers is in the GDS", file=sys.stderr)
        return 1

    # Render the whole die
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    print(f"plot_routed: wrote {args.png} ({args.png.stat().st_size} bytes)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
