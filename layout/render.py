"""Picture of the core layout"""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up, with their colours
LAYERS = [
    ((64, 20), "nwell", 0xb8b8ff, 1),
    ((65, 20), "diff", 0x30b030, 0),
    ((66, 20), "poly", 0xd03030, 0),
    ((68, 20), "met1", 0x3060ff, 0),
    ((69, 20), "met2", 0xff50b0, 0),
    ((70, 20), "met3", 0x20c0c0, 0),
    ((89, 44), "capm", 0xf0b030, 2),
    ((71, 20), "met4", 0x707070, 3),
]

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400

print(f"reading {source}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.clear_layers()
for (number, datatype), name, colour, pattern in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.name = name
    node.fill_color = node.frame_color = 0xFF000000 | colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()

# Frame the whole core with a small margin
box = view.cellview(index).cell.dbbox().enlarged(5, 5)
height = round(width * box.height() / box.width())
print(f"writing {target}, {width} by {height} pixels, for {box.width():.1f} by {box.height():.1f} um")
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
