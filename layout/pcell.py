# One kit PCell into its own GDS cell, run by klayout -zz -r with KLAYOUT_PATH set to the kit's klayout folder
import json
import os

import pya

name = os.environ["PCELL_NAME"]
device, params = json.loads(os.environ["PCELL_SPEC"])

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(device, "SG13_dev", params)
if variant is None:
    raise SystemExit(f"SG13_dev has no PCell {device}")

# Flattened so that the PCell's own texts stay out of the top cell of the block
cell = layout.create_cell(name)
cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
cell.flatten(True)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(cell.cell_index())
layout.write(os.environ["PCELL_OUT"], options)
