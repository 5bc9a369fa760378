# ==============================================================================
# layout_picture.py  PNG of a drawn layout for the documents
# ==============================================================================
import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# wells, diffusion, poly and the metals; implants and markers hide the wiring
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(options.gds, 0)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.zoom_fit()

    # the block is tall: keep its aspect
    box = view.cellview(0).cell.dbbox()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)


if __name__ == "__main__":
    main()
