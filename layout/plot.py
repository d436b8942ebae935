#!/usr/bin/env python3
"""Picture of the ring layout"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
SHOWN = {
    (64, 20): "#c0c0ff", (65, 20): "#40c040", (65, 44): "#208020", (66, 20): "#d04040", (66, 13): "#ff8000",
    (68, 20): "#4060ff", (69, 20): "#e040e0", (70, 20): "#20c0c0", (71, 20): "#c0a000", (89, 44): "#806040",
}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of the ring layout; the picture is generated, not drawn")
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "ring.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc" / "plots" / "ring_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()
    print(f"plot: reading {options.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for (layer, datatype), color in SHOWN.items():
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)
    print(f"plot: wrote {options.png} ({options.width} x {height})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
