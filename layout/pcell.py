# One IHP PCell to GDS
# Run by KLayout (klayout -zz -r), one device a run. PCELL names the PCell in SG13_dev,
# PCELL_PARAMS its parameters (key=value, comma separated, values as the PCell takes them),
# PCELL_OUT the GDS to write.
import os

import pya

kind = os.environ["PCELL"]
params = {}
for item in os.environ.get("PCELL_PARAMS", "").split(","):
    if item:
        key, value = item.split("=")
        params[key] = value

# make the device and flatten it into one cell
layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(os.environ.get("PCELL_NAME", kind))
device = layout.create_cell(kind, "SG13_dev", params)
if device is None:
    raise SystemExit(f"no PCell {kind} in SG13_dev")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(os.environ["PCELL_OUT"])
