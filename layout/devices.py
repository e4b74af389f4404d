# Run inside KLayout: klayout -zz -r layout/devices.py -rd spec=SPEC.json -rd out=DEVICES.gds
import json

import pya

# PCELL VARIANTS
with open(spec) as handle:
    variants = json.load(handle)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# one PCell at a time, each turned into a plain cell under the caller's name
static = []
for variant in variants:
    proxy = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
    if proxy is None:
        raise SystemExit(f"SG13_dev has no PCell {variant['pcell']}")
    index = layout.convert_cell_to_static(proxy.cell_index())
    layout.rename_cell(index, variant["name"])
    static.append(index)

# WRITE
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
options.clear_cells()
for index in static:
    options.add_cell(index)
layout.write(out, options)
