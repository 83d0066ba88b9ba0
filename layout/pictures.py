import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["front_end", "bias", "shaper", "blh", "discriminator", "injection"]
GAP = 20.0

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [  # layer, colour, hatched
    ("31/0", 0x9fd59f, False),    # NWell
    ("1/0", 0x30a030, True),      # Activ
    ("5/0", 0xd03030, True),      # GatPoly
    ("128/0", 0xd03030, True),    # PolyRes, the body of a poly resistor
    ("8/0", 0x3050e0, True),      # Metal1
    ("10/0", 0xc040c0, True),     # Metal2
    ("30/0", 0xe08020, True),     # Metal3
    ("50/0", 0x20a0a0, True),     # Metal4
    ("67/0", 0x9a7040, True),     # Metal5
    ("36/0", 0x707070, False),    # MIM
    ("126/0", 0xc8b400, True),    # TopMetal1
    ("134/0", 0x505050, True),    # TopMetal2
]


def picture(gds, png, width, height, labels):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for source, colour, hatched in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5 if hatched else 1
        view.insert_layer(view.end_layers(), node)
    for number in labels:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/25"
        node.fill_color = node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(view.active_cellview().cell.dbbox().enlarged(6.0, 2.0))
    view.save_image(png, width, height)


def sheet(path):
    """Every drawn leaf side by side, with its name above it, in one GDS."""
    layout = db.Layout()
    top = layout.create_cell("leaves")
    names = top.shapes(layout.layer(235, 25))
    x = 0.0
    for leaf in LEAVES:
        source = db.Layout()
        source.read(f"build/layout/{leaf}.gds")
        cell = layout.create_cell(leaf)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        names.insert(db.DText(leaf, x, box.height() + 8.0))
        x += box.width() + GAP
    layout.write(path)


picture("build/layout/front_end.gds", "doc/front_end_layout.png", 1400, 1000, (8, 10, 30, 50, 67, 126))
sheet("build/layout/leaves.gds")
picture("build/layout/leaves.gds", "doc/leaves_layout.png", 1600, 500, (235,))
sys.exit(0)
