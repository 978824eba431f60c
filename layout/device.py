# One SG13_dev PCell, flattened into its own GDS for Magic to read.
# Run as: klayout -zz -rd pcell=npn13G2 -rd name=npn_nx2 -rd params="Nx=2" -rd out=DIR -r layout/device.py
import pya

values = {}
for item in filter(None, params.split(";")):
    key, value = item.split("=", 1)
    values[key.strip()] = int(value) if value.strip().isdigit() else value.strip()

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell(name)
device = layout.create_cell(pcell, "SG13_dev", values)
if device is None:
    raise RuntimeError(f"no PCell {pcell} in SG13_dev")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(f"{out}/{name}.gds")
