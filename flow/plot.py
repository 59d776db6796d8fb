# ----------------------------------------------------------------------------
# plot.py  PNG of the routed pll_ctrl from the flow's GDS
# ----------------------------------------------------------------------------

import sys

import klayout.lay as lay

# routing layers only, with cell outlines, so the rows and tracks stay readable
LAYERS = [
    ("235/4", "outline", "#c8c8c8", 1),
    ("68/20", "met1",    "#4169e1", 1),
    ("69/20", "met2",    "#c000c0", 1),
    ("70/20", "met3",    "#00a080", 1),
    ("71/20", "met4",    "#d04040", 1),
    ("72/20", "met5",    "#705020", 1),
]


def main(source, output):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    for layer, name, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 720, 720)


if __name__ == "__main__":
    main(*sys.argv[1:3])
