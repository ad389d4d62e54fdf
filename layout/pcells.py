# Kit device cells
#
# Run as: klayout -zz -r layout/pcells.py, with PCELL_SPECS naming a JSON list of
# [cell name, PCell name, parameters] and PCELL_GDS the file to write.
import json
import os

import pya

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
    print(f"pcells: {name} ({pcell} {params})")

layout.write(os.environ["PCELL_GDS"])
