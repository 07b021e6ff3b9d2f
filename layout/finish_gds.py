#!/usr/bin/env python3
"""Finish the OTA core GDS written by Magic"""

import sys

import klayout.db as db

# Magic writes the kit's poly resistors without the halo block (EXTBlock) and
# rhigh without its n implant (nSD), so both are added here over the resistor
# poly and its body marker, 0.18 um beyond it as the kit's own resistor cells draw them.
GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py IN.gds OUT.gds")
    source, target = sys.argv[1:]
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"finish_gds: cannot read {source}: {error}")

    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    changed = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd") or name.startswith("rhigh")):
            continue
        body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
        body = body.merged().sized(margin).merged()
        if body.is_empty():
            sys.exit(f"finish_gds: resistor cell {name} has no poly")
        cell.shapes(extblock).insert(body)
        if name.startswith("rhigh"):
            cell.shapes(nsd).insert(body)
        changed += 1
        print(f"finish_gds: {name}: EXTBlock{' and nSD' if name.startswith('rhigh') else ''} added")
    if changed == 0:
        sys.exit("finish_gds: no resistor cell found")
    layout.write(target)


if __name__ == "__main__":
    main()
