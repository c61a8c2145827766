"""Add EXTBlock (111/0) to every poly resistor cell of a Magic GDS, in place.

Magic writes rppd without the extraction block layer, so the kit's LVS would not see the device.
The block covers the resistor's pSD and SalBlock, as the kit's own PCell draws it.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        sys.exit(f"{path}: no poly resistor layer, nothing to mark")
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        region = (db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))).merged()
        if region.is_empty():
            sys.exit(f"{path}: resistor cell {cell.name} has no pSD or SalBlock")
        cell.shapes(extblock).insert(region)
        marked += 1
    if marked == 0:
        sys.exit(f"{path}: no resistor cell found")
    layout.write(path)
    print(f"EXTBlock added to {marked} resistor cells of {path}")


if __name__ == "__main__":
    main(sys.argv[1])
