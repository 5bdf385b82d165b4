# ----------------------------------------------------------------------------------------------------
# extblock.py  Adds EXTBlock over the rppd bodies of a Magic GDS
# ----------------------------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's decks expect over the salicide block.
import sys

import klayout.db as db

POLY_RES, SAL_BLOCK, EXT_BLOCK = (128, 0), (28, 0), (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    marker = layout.find_layer(*POLY_RES)
    block = layout.find_layer(*SAL_BLOCK)
    if marker is None:
        print(f"extblock: no rppd in {path}")
        return
    ext = layout.layer(*EXT_BLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        region = db.Region(cell.shapes(block)) if block is not None else db.Region()
        if region.is_empty():
            raise SystemExit(f"extblock: {cell.name} has a resistor body and no salicide block")
        cell.shapes(ext).insert(region)
        count += 1
    layout.write(path)
    print(f"extblock: {count} resistor cells in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
