#------------------------------------------------------------------------------
# gds_fixup.py: adds the implant layers Magic omits on IHP resistors
#------------------------------------------------------------------------------
# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD
# (7/0). Both are drawn here over each resistor cell's pSD, as the kit's own
# resistor cells draw them.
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
