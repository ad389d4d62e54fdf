# Kit device cells
import json
import os

import pya

# read the cell list that layout/regulator_core.py wrote
with open(os.environ["PCELL_SPECS"]) as handle:
    specs = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
holder = layout.create_cell("pcells")

# Draw each cell in turn, because the kit's PCell code is not safe to run in parallel.
for name, pcell, params in specs:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"pcells: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    print(f"pcells: {name}")

# write them for gdstk to read back
layout.write(os.environ["PCELL_GDS"])
