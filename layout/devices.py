# Block device cells from the kit
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path += [
    os.path.join(kit, "libs.tech/klayout/python"),
    os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python"),
]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

if len(sys.argv) != 3:
    sys.exit("usage: devices.py BLOCK OUTPUT.gds (device list in layout/BLOCK.devices)")
block, output = sys.argv[1], sys.argv[2]


# read the device list: name, PCell, then key=value parameters
def read_devices(path):
    devices = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) < 3 or not all("=" in word for word in words[2:]):
                sys.exit(f"{path}:{number}: expected NAME PCELL key=value ..., got {line.strip()!r}")
            devices.append((words[0], words[1], dict(word.split("=", 1) for word in words[2:])))
    if not devices:
        sys.exit(f"{path}: no devices")
    return devices


devices = read_devices(os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{block}.devices"))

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
