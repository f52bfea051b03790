import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {(65, 20): "#80c080", (66, 20): "#d04040", (67, 20): "#c0a0ff", (68, 20): "#4080ff",
         (69, 20): "#ff80ff", (70, 20): "#40c0c0", (71, 20): "#e0c040", (86, 20): "#a0a0a0"}
BLOCKS = {"preamp": "preamplifier", "comparator": "comparator", "clock_buffer": "clock buffer"}


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    layout = view.cellview(0).layout()
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    # block names in the top cell's own annotation layer
    top = layout.top_cell()
    notes = layout.layer(255, 0)
    for instance in top.each_inst():
        name = BLOCKS.get(instance.cell.name)
        if name:
            box = instance.dbbox()
            top.shapes(notes).insert(db.DText(name, db.DTrans(box.center())))
    properties = lay.LayerPropertiesNode()
    properties.source = "255/0@1"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "8")
    view.set_config("text-color", "#000000")
    view.zoom_fit()
    view.save_image(str(target), 900, 900)


if __name__ == "__main__":
    main(ROOT / "build/layout/core.gds", ROOT / "doc/core_layout.png")
