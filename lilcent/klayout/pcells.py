# run by klayout -zz with -rd variants=FILE -rd output=FILE; KLAYOUT_PATH must hold the kit's klayout folder
import json
import sys

import pya


def fail(message):
    print(f"devices: {message}", file=sys.stderr)
    sys.exit(1)


library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the SG13_dev PCell library did not register; check KLAYOUT_PATH")

layout = pya.Layout()
layout.technology_name = "sg13g2"
with open(variants) as handle:
    wanted = json.load(handle)

contact = layout.layer(6, 0)
poly = layout.layer(5, 0)
for entry in wanted:
    params = {"w": f"{entry['w']}u", "l": f"{entry['l']}u", "ng": "1"}
    variant = layout.create_cell(entry["kind"], "SG13_dev", params)
    if variant is None:
        fail(f"no {entry['kind']} PCell for {params}")
    cell = layout.create_cell(entry["name"])
    cell.copy_tree(variant)
    for name, layer in (("Cont", contact), ("GatPoly", poly)):
        if cell.shapes(layer).is_empty():
            fail(f"{entry['name']}: the PCell drew no {name} shapes")

keep = [layout.cell(entry["name"]).cell_index() for entry in wanted]
options = pya.SaveLayoutOptions()
# no time stamps, so that the same sizes give the same bytes
options.gds2_write_timestamps = False
options.select_cell(keep[0])
for index in keep[1:]:
    options.add_cell(index)
layout.write(output, options)
print(f"devices: {len(wanted)} variants written to {output}")
