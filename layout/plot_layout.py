"""Layout plot from a GDS."""

import sys

import klayout.db as db
import klayout.lay as lay

# Drawn layers and their colours, bottom to top
LAYERS = [
    ((64, 20), 0xc8c8f0, "nwell"),
    ((65, 20), 0x2fa84f, "diff"),
    ((65, 44), 0x2fa84f, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0x8c6cd8, "li1"),
    ((68, 20), 0x3c64dc, "met1"),
    ((69, 20), 0xd040d0, "met2"),
    ((70, 20), 0x20b0b0, "met3"),
    ((89, 44), 0x60d060, "capm"),
    ((71, 20), 0xc08020, "met4"),
    ((72, 20), 0x909020, "met5"),
]
CAPTION_LAYER = (255, 0)


def plot(gds, png, caption):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()

    # Write the caption above the cell
    height = box.height() * 0.022
    title = f"{top.name}, {box.width():.1f} x {box.height():.1f} um, {caption}"
    text = db.DText(title, box.left, box.top + height * 0.8)
    text.size = height
    caption_index = layout.layer(*CAPTION_LAYER)
    top.shapes(caption_index).insert(text)

    # Show the drawn layers and the caption only
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS + [(CAPTION_LAYER, 0x000000, "caption")]:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name == "nwell" else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(height))
    view.max_hier()

    # Fit the cell and its caption with a small margin
    frame = db.DBox(box.left, box.bottom, box.right, box.top + height * 2.5)
    view.zoom_box(frame.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, 900, int(900 * frame.height() / frame.width()))
    print(f"plot: wrote {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS PNG CAPTION")
    plot(*sys.argv[1:])
