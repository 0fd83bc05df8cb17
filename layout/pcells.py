# Kit PCells to GDS

import json
import os
import sys

# The klayout module comes with the kit's Python ($PYTHON_EXE), not with pip.
import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(spec_path, gds_path):
    with open(spec_path) as handle:
        spec = json.load(handle)

    layout = db.Layout()
    layout.dbu = 0.001
    kept = []

    # make each variant one at a time
    for name, (pcell, params) in sorted(spec.items()):
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"pcells: SG13_dev has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            sys.exit(f"pcells: {name} came out empty")
        kept.append(cell.cell_index())
        print(f"pcells: {name} = {pcell} {params}")

    layout.cleanup(kept)
    layout.write(gds_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pcells.py SPEC.json OUT.gds")
    main(sys.argv[1], sys.argv[2])
