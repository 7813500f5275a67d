# Run by KLayout in batch: klayout -zz -r layout/pcell.py -rd kind=pmos -rd params=JSON -rd out=FILE -rd name=CELL
import json

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
device = layout.create_cell(kind, "SG13_dev", json.loads(params))
if device is None:
    raise RuntimeError(f"the kit has no PCell {kind}")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
