# pi_core device cells
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [
    os.path.join(kit, "libs.tech/klayout/python"),
    os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pi_core_devices.gds"

devices = [
    ("pi_switch", "nmosHV", {"w": "128u", "l": "0.45u", "ng": "8"}),
    ("pi_dummy", "nmosHV", {"w": "64u", "l": "0.45u", "ng": "4"}),
    ("pi_keep", "nmosHV", {"w": "2.5u", "l": "2u", "ng": "1"}),
    ("pi_tail", "nmosHV", {"w": "50u", "l": "2u", "ng": "5"}),
    ("pi_load_common", "rppd", {"w": "8u", "l": "2.03u", "b": "0"}),
    ("pi_load_side", "rppd", {"w": "4u", "l": "1u", "b": "0"}),
    ("pi_tap", "ptap1", {"w": "1u", "l": "1u"}),
]

layout = db.Layout()
layout.technology_name = "sg13g2"

# draw each PCell variant and copy it into a plain cell
for name, pcell, params in devices:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())
    box = cell.dbbox()
    print(f"{name}: {pcell} {params}, {box.width():.2f} x {box.height():.2f} um")

# copy the kit's npn13G2
library = db.Layout()
library.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(library.cell("npn13G2"))
print(f"npn13G2: {npn.dbbox().width():.2f} x {npn.dbbox().height():.2f} um")

# drop every cell that is not one of ours or under one
keep = set()
for name in [entry[0] for entry in devices] + ["npn13G2"]:
    top = layout.cell(name)
    keep.add(top.cell_index())
    keep.update(top.called_cells())
for cell in list(layout.each_cell()):
    if cell.cell_index() not in keep:
        layout.delete_cell(cell.cell_index())

options = db.SaveLayoutOptions()
options.write_context_info = False
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output, options)
print(f"wrote {output}")
