# Runs inside KLayout (klayout -zz -r) with KLAYOUT_PATH at the kit's klayout folder.
# -rd request=FILE names a JSON list of {"cell", "pcell", "parameters", "gds"}.
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

for entry in json.load(open(request)):  # noqa: F821 (set by -rd)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(entry["cell"])
    device = layout.create_cell(entry["pcell"], "SG13_dev", entry["parameters"])
    if device is None:
        raise SystemExit(f"SG13_dev has no PCell {entry['pcell']}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    layout.write(entry["gds"])
