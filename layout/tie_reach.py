# ---------------------------------------------------------------------------------------------------------------
# tie_reach.py: N+ active's farthest distance to a substrate tie
# ---------------------------------------------------------------------------------------------------------------
"""Distance from N+ active to the nearest substrate tie, for each point of the active (LU.b).

    klayout -zz -rd gds="build/gds/pga_quad.gds build/gds/pga_fvs.gds" -r layout/tie_reach.py    (make layout)

N+ active is Activ outside pSD and nSD block, in p-well (outside NWell and PWell block); a tie is Activ under pSD
in p-well. The kit's deck flags an N+ region only when no part of it comes within 20 um of a tie; the rule's
words ask it of every part, so the figure here is the largest distance from any point of N+ active to a tie
(Euclidean, bisection to 5 nm on the tie grown by a 256-sided polygon). Exits 1 on a figure above 20 um, a
layout with no N+ active or no tie, or a file that cannot be read.
"""
import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawkit import LAYERS  # noqa: E402

LIMIT = 20.0        # um, LU.b
STEP = 0.005        # um, bisection's resolution
SIDES = 256         # polygon for the circle, inside it: at 20 um the reach is short by 3 nm at most
BLOCKS = {"nSD_block": (7, 21), "PWell_block": (46, 21)}  # read here only, so not in drawkit's map


def layer(layout, cell, name):
    index = layout.find_layer(*(LAYERS.get(name) or BLOCKS[name]))
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def reach(ties, radius, dbu):
    """Every point within `radius` um of a tie, the ties split into convex parts (a ring's hole stays a hole)."""
    points = [pya.DPoint(radius * math.cos(2 * math.pi * k / SIDES), radius * math.sin(2 * math.pi * k / SIDES))
              for k in range(SIDES)]
    disc = pya.DSimplePolygon(points).to_itype(dbu)
    grown = pya.Region()
    for polygon in ties.each_merged():
        for part in polygon.decompose_convex():
            grown.insert(part.minkowski_sum(disc, False))
    return grown.merged()


def farthest(path):
    """(distance in um, (x, y) of the farthest part) for one GDS; raises ValueError when it cannot be judged."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: not a readable layout ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    dbu = layout.dbu

    pwell = pya.Region(top.bbox()) - layer(layout, top, "PWell_block") - layer(layout, top, "NWell")
    activ = layer(layout, top, "Activ")
    p_plus = layer(layout, top, "pSD")
    n_active = (activ - p_plus - layer(layout, top, "nSD_block")) & pwell
    ties = (activ & p_plus) & pwell
    if n_active.is_empty():
        raise ValueError(f"{path}: no N+ active outside NWell")
    if ties.is_empty():
        raise ValueError(f"{path}: no substrate tie")

    low, high = 0.0, top.dbbox().width() + top.dbbox().height()
    if not (n_active - reach(ties, high, dbu)).is_empty():
        raise ValueError(f"{path}: N+ active beyond {high:.1f} um of every tie")
    beyond = n_active  # what is left beyond `low`
    while high - low > STEP:
        middle = (low + high) / 2
        left = n_active - reach(ties, middle, dbu)
        if left.is_empty():
            high = middle
        else:
            low, beyond = middle, left
    place = next(beyond.each()).bbox().to_dtype(dbu).center()
    return high, (place.x, place.y)


def main():
    paths = (globals().get("gds") or "").split()
    if not paths:
        print("tie_reach.py: give -rd gds=\"FILE ...\"")
        return 1
    status = 0
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        try:
            distance, (x, y) = farthest(path)
        except ValueError as error:
            print(f"tie_reach: ERROR {error}")
            status = 1
            continue
        verdict = "met" if distance <= LIMIT else "MISSED"
        print(f"tie_reach: {name}: farthest N+ active from a substrate tie {distance:.2f} um at ({x:.2f}, {y:.2f}), "
              f"LU.b limit {LIMIT:.1f} um: {verdict}")
        if verdict != "met":
            status = 1
    return status


sys.exit(main())
