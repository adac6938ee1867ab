# ==================================================================================================
# mend_gds.py  Adds EXTBlock and nSD to the rhigh cells
# ==================================================================================================
# Magic writes rhigh without EXTBlock (111/0) and nSD (7/0), so the kit's LVS sees no resistor.
# Each rhigh cell gets its own pSD (14/0) copied onto both layers.
import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)


def mend(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, nsd, extblock = (layout.layer(*pair) for pair in (PSD, NSD, EXTBLOCK))
    mended = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            raise SystemExit(f"{cell.name} has no pSD to copy")
        cell.shapes(nsd).insert(implant)
        cell.shapes(extblock).insert(implant)
        mended += 1
    if not mended:
        raise SystemExit(f"{source} holds no rhigh cell")
    layout.write(target)
    print(f"mended {mended} rhigh cells into {target}")


if __name__ == "__main__":
    mend(*sys.argv[1:3])
