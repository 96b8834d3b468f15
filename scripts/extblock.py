#!/usr/bin/env python3
# EXTBlock over the rppd resistors of a GDS

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# The resistor's body is drawn on PolyRes and its contact heads on GatPoly. EXTBlock encloses both
# by 0.18 um (Rppd.d), and gaps under 0.31 um are closed (EXTB.b).
ENCLOSURE = 0.18
CLOSE = 0.155


def add_extblock(source, target):
    """Write source to target with EXTBlock added in every cell that holds a poly resistor; return how many cells."""
    layout = db.Layout()
    layout.read(source)
    if layout.cells() == 0:
        raise ValueError(f"{source} holds no cell")
    poly = layout.find_layer(*GATPOLY)
    marker = layout.find_layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE / layout.dbu)
    close = round(CLOSE / layout.dbu)
    done = 0
    if marker is not None and poly is not None:
        for cell in layout.each_cell():
            bodies = db.Region(cell.shapes(marker))
            if bodies.is_empty():
                continue
            heads = db.Region(cell.shapes(poly)).interacting(bodies)
            if heads.is_empty():
                raise ValueError(f"cell {cell.name} has a resistor body with no poly head")
            region = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
            cell.shapes(block).insert(region - db.Region(cell.shapes(block)))
            done += 1
    layout.write(target)
    return done


def main():
    if len(sys.argv) != 3:
        raise ValueError("usage: extblock.py SOURCE.gds TARGET.gds")
    count = add_extblock(sys.argv[1], sys.argv[2])
    print(f"extblock: {count} resistor cells in {sys.argv[2]}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"extblock: failed: {error}", file=sys.stderr)
        sys.exit(1)
