# Run by KLayout: klayout -zz -r layout/pcells.py -rd jobs=FILE.json
import json

import pya

for job in json.load(open(jobs)):  # noqa: F821 (set by -rd)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(job["pcell"], "SG13_dev", job["params"])
    if variant is None:
        raise SystemExit(f"SG13_dev has no PCell {job['pcell']}")
    top = layout.create_cell(job["name"])
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(top.cell_index())
    layout.write(job["out"], options)
    print(job["name"], top.bbox())
