# Run by roblen.pcell under "klayout -zz -r" with -rd spec=JSON -rd out=GDS.
import json
import sys

import pya

requests = json.loads(open(spec).read())  # noqa: F821 (spec and out come from -rd)
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.stderr.write("the kit's PCell library SG13_dev is not loaded\n")
    sys.exit(3)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for request in requests:
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None:
        sys.stderr.write(f"the kit has no PCell {request['pcell']}\n")
        sys.exit(3)
    cell = layout.create_cell(request["name"])
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    if cell.bbox().empty():
        sys.stderr.write(f"PCell {request['pcell']} {request['params']} drew nothing\n")
        sys.exit(3)

# keep only the flattened cells
for cell in list(layout.each_cell()):
    if cell.name not in {request["name"] for request in requests}:
        layout.delete_cell(cell.cell_index())
layout.write(out)  # noqa: F821
