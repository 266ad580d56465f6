#!/usr/bin/env python3
"""Picture of the routed tx_ctrl"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = ROOT / "doc" / "figures" / "tx_ctrl_routed.png"
SIZE = 900
COLOURS = {
    "M1": 0x4f7fd6, "M2": 0xd64f4f, "M3": 0x3fa34d, "M4": 0xd69a2d, "M5": 0x9b59b6,
    "M6": 0x1abc9c, "M7": 0x7f8c8d,
}
VIA_COLOUR = 0x202020
OTHER_COLOUR = 0x808080


def log(message):
    print(f"plot_flow: {message}", flush=True)


def load(results, platform):
    """The routed block from its DEF, with the technology and cell LEFs."""
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    # Name every LEF by its absolute path, because a technology file's LEF paths count from the
    # DEF's folder and a DEF read from elsewhere then loses its vias with only a warning.
    config.lef_files = [str(platform / "lef" / "asap7_tech_1x_201209.lef"),
                        str(platform / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef")]
    config.read_lef_with_def = False
    config.dbu = 0.001
    layout = db.Layout()
    layout.read(str(results / "6_final.def"), options)
    return layout


def colour_of(name):
    base = name.split(".")[0].split("_")[0]
    if base.startswith("V"):
        return VIA_COLOUR, 0
    if base in COLOURS:
        return COLOURS[base], 5
    return OTHER_COLOUR, 1


def draw(layout, figure):
    """Draw every routing and via layer and save the picture."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("inst-visible", "false")
    view.set_config("ghost-cells-visible", "false")
    index = view.show_layout(layout, False)
    view.clear_layers()

    # Add the layers in drawing order
    drawn = 0
    for layer in sorted(layout.layer_indexes(), key=lambda i: layout.get_info(i).name):
        info = layout.get_info(layer)
        name = info.name or f"{info.layer}/{info.datatype}"
        colour, pattern = colour_of(name)
        properties = lay.LayerPropertiesNode()
        properties.source = f"{info.layer}/{info.datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        properties.visible = "." not in name
        view.insert_layer(view.end_layers(), properties)
        drawn += 1
    if drawn == 0:
        raise RuntimeError("the DEF gave no layers")

    view.max_hier()
    view.zoom_fit()
    figure.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(figure), SIZE, SIZE)
    return drawn


def main():
    if len(sys.argv) != 2:
        print("usage: plot_flow.py FLOW_WORK_FOLDER", flush=True)
        return 2
    results = pathlib.Path(sys.argv[1]).resolve() / "results" / "asap7" / "tx_ctrl" / "base"
    platform = pathlib.Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7"
    if not (results / "6_final.def").is_file():
        print(f"FAIL no routed DEF in {results}", flush=True)
        return 1
    if not platform.is_dir():
        print("FAIL FLOW_HOME does not hold the asap7 platform", flush=True)
        return 1

    log(f"reading {results / '6_final.def'}")
    layout = load(results, platform)
    log(f"drawing {FIGURE}")
    layers = draw(layout, FIGURE)
    log(f"wrote {FIGURE} with {layers} layers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
