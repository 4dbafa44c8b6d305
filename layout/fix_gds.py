"""Add the EXTBlock layer (111/0) that Magic leaves out of its rppd cells.

Usage: $PYTHON_EXE layout/fix_gds.py CELL.gds   (rewrites the file in place)

Magic's IHP rppd generator draws the resistor's GatPoly, SalBlock and pSD but writes no EXTBlock,
and without it the kit's extraction sees no resistor. Each generated rppd cell (its name starts
with "rppd_") gets one EXTBlock rectangle over its GatPoly, grown by 0.18 um (rule Rppd.d). A cell
that already holds EXTBlock is left alone, so running this twice changes nothing. A file with no
rppd cell is an error: the fix-up is only run on blocks that draw resistors.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def fix(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    found = 0
    added = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        found += 1
        if not cell.shapes(ext).is_empty():
            continue
        region = db.Region(cell.shapes(poly))
        if region.is_empty():
            raise SystemExit(f"fix_gds: {path}: rppd cell {cell.name} has no GatPoly")
        cell.shapes(ext).insert(region.bbox().enlarged(grow, grow))
        added += 1
    if found == 0:
        raise SystemExit(f"fix_gds: {path}: no rppd cell found")
    layout.write(path)
    print(f"fix_gds: {path}: EXTBlock added to {added} of {found} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: fix_gds.py CELL.gds")
    fix(sys.argv[1])
