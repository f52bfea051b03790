import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Each layer is painted over the ones before it. The routes come first, from the top metal down,
# and the devices last, so the wide met1 rails do not hide the transistors and resistors. Via
# cuts, implants and markers are left out, but rpm is kept because it tells the poly resistors
# from the gates.
SHOWN = ["72/20", "71/20", "70/20", "69/20", "68/20", "67/44", "67/20", "66/44", "65/44", "66/20", "65/20", "86/20"]
BLOCKS = {"preamp": "preamplifier", "comparator": "comparator", "clock_buffer": "clock buffer", "bias": "bias",
          "input_buffer": "input buffer", "cml_to_cmos": "converter", "clock_delay": "delay", "capture_ff": "flip-flop"}
SIZE = 900
LABEL_PIXELS = 11
BOX, TEXT = db.LayerInfo(1000, 0), db.LayerInfo(1000, 1)


def show(view, source, fill, frame):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{source.layer}/{source.datatype}@1"
    properties.fill_color, properties.frame_color = fill, frame
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(source), True)
    layout = view.cellview(0).layout()
    top = layout.top_cell()

    # kit colours and patterns
    view.load_layer_props(str(KIT))
    kit = {}
    node = view.begin_layers()
    while not node.at_end():
        kit[node.current().source.split("@")[0]] = node.current().dup()
        node.next()
    view.clear_layers()
    for name in SHOWN:
        view.insert_layer(view.end_layers(), kit[name])
    view.max_hier()
    view.zoom_fit()

    # block names, black on a white box
    scale = view.box().width() / SIZE
    generator = db.TextGenerator.default_generator()
    boxes, texts = layout.layer(BOX), layout.layer(TEXT)
    instances = top.begin_instances_rec()
    while not instances.at_end():
        name = BLOCKS.get(instances.inst_cell().name)
        if name:
            block = instances.trans() * instances.inst_trans() * instances.inst_cell().bbox()
            text = generator.text(name, layout.dbu, LABEL_PIXELS * scale / generator.dheight())
            # a narrow block gets a smaller name
            if text.bbox().width() > 0.9 * block.width():
                shrink = 0.9 * block.width() / text.bbox().width()
                text = generator.text(name, layout.dbu, shrink * LABEL_PIXELS * scale / generator.dheight())
            text.move(block.center() - text.bbox().center())
            top.shapes(boxes).insert(text.bbox().enlarged(int(4 * scale / layout.dbu)))
            top.shapes(texts).insert(text)
        instances.next()
    show(view, BOX, 0xffffff, 0x404040)
    show(view, TEXT, 0x000000, 0x000000)

    view.save_image_with_options(str(target), SIZE, SIZE, oversampling=2)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw a GDS layout in the kit's layer colours.")
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "layout" / "core.gds")
    parser.add_argument("png", nargs="?", type=Path, default=ROOT / "doc" / "core_layout.png")
    arguments = parser.parse_args()
    main(arguments.gds, arguments.png)
