# Makes doc/bank.png from build/gds/bank.gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

SOURCE = "build/gds/bank.gds"
TARGET = "doc/bank.png"

# layer, colour, stipple
LAYERS = [
    ((1, 0), 0x2e8b57, 2),      # Activ
    ((5, 0), 0xd03030, 0),      # GatPoly
    ((128, 0), 0xff8c00, 0),    # PolyRes
    ((31, 0), 0xc8c8c8, 3),     # NWell
    ((8, 0), 0x1e50c8, 0),      # Metal1
    ((10, 0), 0xc8b400, 0),     # Metal2
    ((30, 0), 0x8a2be2, 7),     # Metal3
    ((67, 0), 0x20b2aa, 8),     # Metal5
    ((36, 0), 0x505050, 9),     # MIM
    ((126, 0), 0xb03060, 10),   # TopMetal1
]

if not os.path.isfile(SOURCE):
    sys.stderr.write("bank_png.py: %s is missing, run make build/gds/bank.gds\n" % SOURCE)
    sys.exit(1)

view = lay.LayoutView()
view.load_layout(SOURCE, False)
view.clear_layers()
for (number, datatype), colour, stipple in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d" % (number, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(TARGET, 1000, 760, 0, 0, 0, db.DBox(), False)
print("wrote %s" % TARGET)
