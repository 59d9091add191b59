# ==============================================================================================
# gds_fixup.py: implant layers that Magic omits on IHP resistors
# ==============================================================================================
"""Draw EXTBlock (111/0) over every rppd and rhigh, and nSD (7/0) over every rhigh, where Magic
leaves them out.

usage: gds_fixup.py SOURCE.gds TARGET.gds
"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"gds_fixup: {cell.name} has no pSD")
        # over the pSD, as the kit's own resistor cells draw them
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        fixed += 1
    if not fixed:
        sys.exit(f"gds_fixup: no rppd or rhigh cell in {source}")
    layout.write(target)
    print(f"gds_fixup: {fixed} resistor cells in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_fixup.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
