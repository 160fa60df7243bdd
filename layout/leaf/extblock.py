# EXTBlock for rppd heads

# Magic writes rppd without the EXTBlock layer that the kit's deck needs to
# see a resistor, so this adds it over the pSD that encloses each resistor,
# which is where the kit's own resistor cell draws it.

import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Cover the resistor implants of the top cell
    added = 0
    for cell in layout.top_cells():
        bodies = db.Region(cell.begin_shapes_rec(polyres))
        implant = db.Region(cell.begin_shapes_rec(psd)).interacting(bodies)
        cell.shapes(extblock).insert(implant)
        added += implant.count()

    # Refuse a layout with no resistor
    if added == 0:
        sys.exit(f"extblock: {path} has no rppd body on PolyRes")
    layout.write(path)
    print(f"extblock: {path}: {added} EXTBlock shapes")


if __name__ == "__main__":
    main(sys.argv[1])
