# Kit PCells for the layout scripts
import json
import os
import sys

import pya

# Read the requests (-rd requests=FILE: a list of pcell, params, out)
with open(requests) as handle:  # noqa: F821
    wanted = json.load(handle)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    sys.exit("error: KLayout has no library SG13_dev (KLAYOUT_PATH must be the kit's klayout folder)")

for request in wanted:
    name = os.path.splitext(os.path.basename(request["out"]))[0]
    print(f"pcell {request['pcell']} {request['params']} -> {request['out']}", flush=True)

    # Generate one variant
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None:
        sys.exit(f"error: SG13_dev has no PCell {request['pcell']}")

    # Flatten it into a plain cell named after its file
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"error: PCell {request['pcell']} drew nothing for {request['params']}")

    # Write it alone, without KLayout's context record, which other readers keep as a cell
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    os.makedirs(os.path.dirname(request["out"]), exist_ok=True)
    layout.write(request["out"], options)
