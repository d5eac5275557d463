# Writes doc/rect_core_layout.png from build/layout/rect_core.gds: $PYTHON_EXE layout/plot.py [GDS] [PNG]
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {"Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1"}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rect_core.gds"
png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/rect_core_layout.png")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(str(LAYERS))
view.max_hier()

# Drawing layers of the stack only: the kit's table also lists pins, markers and fill.
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = node.source_layer >= 0 and node.source_datatype == 0 and node.name.split(".")[0] in SHOWN
    properties.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
png.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(png), 1000, round(1000 * box.height() / box.width()), 0, 0, 0, box, False)
