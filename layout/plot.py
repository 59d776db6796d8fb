# ----------------------------------------------------------------------------
# plot.py  PNG of the drawn bank for the documentation
# ----------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

# metal and MIM layers only, so the floorplan stays readable
LAYERS = {
    (67, 20): ("li",     "#9a9a9a"),
    (68, 20): ("metal1", "#4169e1"),
    (69, 20): ("metal2", "#c000c0"),
    (70, 20): ("metal3", "#00a080"),
    (89, 44): ("capm",   "#e0a000"),
    (71, 20): ("metal4", "#d04040"),
    (72, 20): ("metal5", "#705020"),
    (66, 20): ("poly",   "#d02020"),
}


def main(source, output):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (number, datatype), (name, colour) in LAYERS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 900, 760)


if __name__ == "__main__":
    main(*sys.argv[1:3])
