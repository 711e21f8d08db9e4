# ------------------------------------------------------------------------------
# plot_layout.py : PNG of the drawn sense_core
# ------------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# ==============================================================================
# Layers shown
# ==============================================================================
LAYERS = [
    # layer  datatype  colour     name
    (64,     20,       0x8080ff,  "nwell"),
    (65,     20,       0x00cc00,  "diff"),
    (66,     20,       0xff0000,  "poly"),
    (67,     20,       0xcc66ff,  "li"),
    (68,     20,       0x0066ff,  "met1"),
    (69,     20,       0xff66cc,  "met2"),
    (89,     44,       0xffaa00,  "capm"),
]

# capm is drawn as an outline, so the rows under it stay visible
HOLLOW = {89}


def main(gds, png, cell, width=700):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"no cell {cell} in {gds}")

    view = lay.LayoutView()
    index = view.load_layout(gds, False)
    view.select_cell(top.cell_index(), index)
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in HOLLOW else 2
        props.width = 2 if layer in HOLLOW else 1
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png CELL")
    main(*sys.argv[1:])
