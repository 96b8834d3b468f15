#!/usr/bin/env python3
# Substrate-tie reach of N+ active (LU.b) and wide-line spacing

import math
import sys
import time
from pathlib import Path

import klayout.db as db

# layers as the kit's KLayout deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# wide-line spacing as the specification states it: (layer, name, wider than, run above, least space) in um
WIDE_RULES = [
    ((8, 0), "Metal1", 0.30, 1.0, 0.22),
    ((10, 0), "Metal2", 0.39, 1.0, 0.24),
    ((30, 0), "Metal3", 0.39, 1.0, 0.24),
    ((50, 0), "Metal4", 0.39, 1.0, 0.24),
    ((67, 0), "Metal5", 0.39, 1.0, 0.24),
    ((8, 0), "Metal1", 10.0, 10.0, 0.60),
    ((10, 0), "Metal2", 10.0, 10.0, 0.60),
    ((30, 0), "Metal3", 10.0, 10.0, 0.60),
    ((50, 0), "Metal4", 10.0, 10.0, 0.60),
    ((67, 0), "Metal5", 10.0, 10.0, 0.60),
    ((134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"
CIRCLE_VERTICES = 128
TOLERANCE_UM = 0.005


class LayoutError(Exception):
    pass


def read_cell(path):
    """The top cell named after the file, from a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path} is missing")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    name = path.stem
    if not layout.has_cell(name) or not layout.cell(name).is_top():
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise LayoutError(f"{path} has no top cell {name} (top cells: {tops})")
    return layout, layout.cell(name)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def nplus_and_ties(layout, cell):
    """N+ active in PWell and the contacted P+ ties in PWell, as the kit's deck derives them."""
    activ = shapes(layout, cell, ACTIV)
    contacts = shapes(layout, cell, CONT)
    psd = shapes(layout, cell, PSD)
    digisub = shapes(layout, cell, DIGISUB)

    # derive PWell as the kit does
    pwell = db.Region(cell.bbox())
    pwell -= shapes(layout, cell, PWELL_BLOCK)
    pwell -= shapes(layout, cell, NWELL)
    pwell -= digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))

    # split active by implant
    nplus = (activ - (psd + shapes(layout, cell, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # count only ties that carry a contact, since an open P+ island ties nothing
    ties = ptap.interacting(contacts & ptap)
    return nplus, ties


def grown(ties, distance):
    """The ties grown by distance (database units) with round corners."""
    corners = [
        db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                 round(distance * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
        for k in range(CIRCLE_VERTICES)
    ]
    return ties.minkowski_sum(db.Polygon(corners))


def reach(nplus, ties, dbu):
    """Farthest distance in um from any part of nplus to the nearest tie, and where it lies."""
    if nplus.is_empty():
        return 0.0, None
    if ties.is_empty():
        raise LayoutError("the cell holds N+ active outside NWell but no substrate tie")

    # Binary search on the grow distance, with the ties grown by an inscribed 128-gon. The
    # polygon lies inside the true circle, so the result errs high, by under 0.01 um at 20 um.
    span = (nplus + ties).bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height())) + 1
    if not (nplus - grown(ties, high)).is_empty():
        raise LayoutError("the search did not start from a covering distance")
    step = max(1, round(TOLERANCE_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    # locate the farthest part
    left = (nplus - (grown(ties, low) if low else ties)).bbox().center()
    return high * dbu, (left.x * dbu, left.y * dbu)


def wide_spacing(layout, cell):
    """[(layer name, rule, where)] of every gap below the least space beside a wide line.

    The gaps are found by a space check of the whole layer, so that a shape between two lines shields
    them as in the kit's rules, and a gap counts where one of its two edges runs along a part of a line
    that is wider than the rule's width for more than the rule's run."""
    found = []
    for layer, name, width, run, space in WIDE_RULES:
        region = shapes(layout, cell, layer)
        if region.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = region.sized(-half).sized(half) & region
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        pairs = region.space_check(round(space / layout.dbu), min_projection=round(run / layout.dbu) + 1)
        longest = round(run / layout.dbu)
        for pair in pairs.each():
            if any((db.Edges([edge]) & wide_edges).length() > longest for edge in (pair.first, pair.second)):
                box = pair.bbox()
                found.append((name, f"{space:g} um beside lines wider than {width:g} um over {run:g} um",
                              (box.center().x * layout.dbu, box.center().y * layout.dbu)))
    return found


def measure(path):
    layout, cell = read_cell(path)
    gaps = wide_spacing(layout, cell)
    for name, rule, where in gaps[:5]:
        print(f"{cell.name}: {name} gap under {rule} at ({where[0]:.2f}, {where[1]:.2f}) um", flush=True)
    nplus, ties = nplus_and_ties(layout, cell)
    print(f"{cell.name}: {nplus.count()} N+ areas, {ties.count()} substrate ties", flush=True)
    distance, where = reach(nplus, ties, layout.dbu)
    if where is None:
        print(f"{cell.name}: no N+ active outside NWell", flush=True)
    else:
        print(f"{cell.name}: farthest N+ near ({where[0]:.2f}, {where[1]:.2f}) um", flush=True)
    return cell.name, distance, len(gaps)


def main(paths):
    if not paths:
        raise LayoutError("no GDS file given")
    found, gaps = {}, {}
    for path in paths:
        name, distance, count = measure(path)
        if name in found:
            raise LayoutError(f"cell {name} is given twice")
        found[name], gaps[name] = distance, count
        print(f"lu_b_reach_{name}_um = {distance:.3f}", flush=True)
        print(f"wide_metal_gaps_{name} = {count}", flush=True)
    print(f"lu_b_reach_um = {max(found.values()):.3f}")
    print(f"wide_metal_gaps = {sum(gaps.values())}")
    print(f"cpu_s = {time.process_time():.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LayoutError as error:
        print(f"layout_rules: failed: {error}", file=sys.stderr)
        sys.exit(1)
