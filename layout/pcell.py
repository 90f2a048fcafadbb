"""Write one SG13_dev PCell, flattened, as a GDS cell of its own name (runs under $PYTHON_EXE)."""
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

path, name, pcell, *pairs = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
variant = layout.create_cell(pcell, "SG13_dev", dict(pair.split("=", 1) for pair in pairs))
if variant is None:
    sys.exit(f"SG13_dev has no PCell {pcell}")
top = layout.create_cell(name)
top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
top.flatten(True)
top.write(path)
