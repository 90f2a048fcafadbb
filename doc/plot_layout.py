"""Generates doc/core_layout.png, the drawn ring, restorer and first divider stage side by side."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ring", "restorer", "tspc_div2"]
LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# cells in one row, 5 um apart
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
x = 0
for name in CELLS:
    source = db.Layout()
    source.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - cell.bbox().left, -cell.bbox().bottom)))
    x += cell.bbox().width() + 5000

# render
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().top_cell()
layers = Path(LAYERS.replace("$PDK_ROOT", __import__("os").environ.get("PDK_ROOT", "/opt/pdk")))
view.load_layer_props(str(layers)) if layers.exists() else view.add_missing_layers()
view.max_hier()
view.zoom_fit()
out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "core_layout.png"
view.save_image(str(out), 1600, 520)
print(f"wrote {out}")
