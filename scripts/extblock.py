# Add EXTBlock over poly resistors

import sys

import pya

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(path):
    """Cover each cell's resistor bodies and their contact heads with EXTBlock, in place, and count the bodies."""
    layout = pya.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = pya.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = pya.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(extblock).insert((bodies + heads).merged().sized(grow))
        count += bodies.count()
    if count:
        layout.write(path)
    return count


# Magic writes rppd and rhigh without EXTBlock (111/0), which the process needs 0.18 um
# around the poly (Rppd.d) and without which Magic's own GDS reader finds no resistor.
path = globals().get("gds")
if not path:
    print("extblock: no GDS given; run as klayout -b -r scripts/extblock.py -rd gds=CELL.gds", file=sys.stderr)
    sys.exit(1)
print(f"extblock: {add_extblock(path)} resistor bodies covered in {path}")
