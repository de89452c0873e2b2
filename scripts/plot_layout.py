# ----------------------------------------------------------------------------
# plot_layout.py   render a GDS to a PNG with the kit's layer colours
# ----------------------------------------------------------------------------

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(props)
    view.max_hier()

    # MIM plates and their via arrays would hide the devices under them, so
    # the plates are drawn hollow and the vias left out
    hollow = {(70, 20), (71, 20), (89, 44)}
    hidden = {(70, 44), (235, 4)}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        source = (node.source_layer, node.source_datatype)
        if source in hollow:
            node.dither_pattern = 1
        if source in hidden:
            node.visible = False
        view.set_layer_properties(layers, node)
        layers.next()

    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    height = int(args.width * bbox.height() / bbox.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
