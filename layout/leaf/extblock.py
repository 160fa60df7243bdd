# EXTBlock and nSD for poly resistors

import sys
from pathlib import Path

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
RESISTORS = ("rppd", "rhigh")
SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"


# Name the one poly resistor model of a cell's schematic
# Magic writes an rhigh body with the very layers of an rppd body, so the
# model comes from the schematic in cells/ that LVS matches the layout against.
def resistor_model(path, cell):
    # Read the schematic with its continuation lines joined
    schematic = SCHEMATICS / f"{cell}.spice"
    if not schematic.is_file():
        sys.exit(f"extblock: {path} has no schematic {schematic} to name its resistor model")
    lines = []
    for line in schematic.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Collect the models of the subcircuit instances
    # The model is the last word before the first parameter.
    models = set()
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if names and names[-1].lower() in RESISTORS:
            models.add(names[-1].lower())

    # Refuse a schematic with no model or with both
    if not models:
        sys.exit(f"extblock: {schematic} uses neither rppd nor rhigh")
    if len(models) > 1:
        sys.exit(f"extblock: {schematic} uses both rppd and rhigh, which its GDS cannot tell apart")
    return models.pop()


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    # Find the resistor implants of each top cell
    implants = []
    for cell in layout.top_cells():
        bodies = db.Region(cell.begin_shapes_rec(polyres))
        implant = db.Region(cell.begin_shapes_rec(psd)).interacting(bodies)
        if not implant.is_empty():
            implants.append((cell, implant))

    # Refuse a layout with no resistor
    if not implants:
        sys.exit(f"extblock: {path} has no rppd body on PolyRes, nor an rhigh one")

    # Cover the implants, and repeat the pSD as nSD under rhigh
    # Magic writes both resistors without the EXTBlock that the kit's deck
    # needs to see a resistor, which the kit's own resistor cell draws over
    # this pSD, and rhigh without the nSD that Rhi.b wants identical to it.
    added = 0
    doubled = 0
    for cell, implant in implants:
        cell.shapes(extblock).insert(implant)
        added += implant.count()
        if resistor_model(path, cell.name) == "rhigh":
            cell.shapes(nsd).insert(implant)
            doubled += implant.count()
    layout.write(path)
    report = f"extblock: {path}: {added} EXTBlock shapes"
    if doubled:
        report += f", {doubled} nSD shapes for rhigh"
    print(report)


if __name__ == "__main__":
    main(sys.argv[1])
