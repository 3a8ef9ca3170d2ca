"""Layout plot of drawn cells from their GDS."""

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
GAP_UM = 15.0


def gather(gds_files):
    """Place the top cell of each GDS side by side in one layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    sheet = layout.create_cell("cells")
    captions = []
    x = 0.0
    for gds in gds_files:
        print(f"plot: reading {gds}")
        source = db.Layout()
        source.read(gds)
        top = source.top_cell()
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        box = cell.dbbox()
        offset = db.DVector(x - box.left, -box.bottom)
        sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(offset)))
        captions.append((f"{top.name}, {box.width():.1f} x {box.height():.1f} um", x))
        x += box.width() + GAP_UM
    return layout, sheet, captions


def plot(png, caption, gds_files):
    layout, sheet, captions = gather(gds_files)
    box = sheet.dbbox()

    # Name each cell below it and the run above the sheet
    height = max(box.height() * 0.025, 3.0)
    caption_index = layout.layer(*CAPTION_LAYER)
    # Alternate two caption lines, so that the names of narrow cells clear each other
    for index, (name, x) in enumerate(captions):
        text = db.DText(name, x, box.bottom - height * (1.6 + 1.4 * (index % 2)))
        text.size = height
        sheet.shapes(caption_index).insert(text)
    title = db.DText(caption, box.left, box.top + height * 0.8)
    title.size = height
    sheet.shapes(caption_index).insert(title)

    # Show the drawn layers and the captions only
    view = lay.LayoutView()
    view.show_layout(layout, True)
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

    # Fit the sheet and its captions with a small margin
    right = max([box.right] + [x + len(name) * height * 0.7 for name, x in captions])
    frame = db.DBox(box.left, box.bottom - height * 4.0, right, box.top + height * 2.5)
    view.zoom_box(frame.enlarged(box.width() * 0.02, box.height() * 0.02))
    width = 1400
    view.save_image(png, width, int(width * frame.height() / frame.width()))
    print(f"plot: wrote {png} ({len(gds_files)} cells, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_layout.py PNG CAPTION GDS [GDS ...]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3:])
