#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py: PNG picture of the drawn qc_array
# ---------------------------------------------------------------------------
"""Draws build/gds/qc_array.gds into a small PNG with KLayout's Python module
(run it with $PYTHON_EXE, which has klayout)."""

import argparse
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Layers shown, bottom first
# ---------------------------------------------------------------------------

LAYERS = [
    ((64, 20), "nwell", 0x3d6b3d, 1),
    ((65, 20), "diff", 0x2e8b57, 1),
    ((65, 44), "tap", 0x9acd32, 1),
    ((66, 20), "poly", 0xc83232, 1),
    ((66, 13), "poly resistor", 0xff6a6a, 1),
    ((67, 20), "li1", 0x8a6fd1, 2),
    ((68, 20), "met1", 0x3e7be0, 2),
    ((69, 20), "met2", 0xe0a030, 2),
    ((70, 20), "met3", 0x20b0b0, 2),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--gds", default=str(ROOT / "build/gds/qc_array.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/qc_array_layout.png"))
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    index = view.load_layout(arguments.gds, True)
    view.clear_layers()
    for (layer, datatype), name, colour, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    label = lay.LayerPropertiesNode()
    label.source = f"68/5@{index + 1}"
    view.insert_layer(view.end_layers(), label)
    for text_layer in ("70/5",):
        node = lay.LayerPropertiesNode()
        node.source = f"{text_layer}@{index + 1}"
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(arguments.out, arguments.width, height)
    print(f"wrote {arguments.out} ({Path(arguments.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
