# ---------------------------------------------------------------------------------------------------------------
# tie_layouts.py: layouts with known tie distances
# ---------------------------------------------------------------------------------------------------------------
"""Small layouts with known tie distances for tests/test_tie_reach.py (written to -rd out=FOLDER).

    klayout -zz -rd out=FOLDER -r tests/cases/tie_layouts.py

Each holds boxes on Activ (1/0), pSD (14/0) and NWell (31/0) only; a tie is Activ under pSD, N+ active is Activ
without it. The comment beside each case gives its farthest distance, worked by hand.
"""
import os

import pya

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write(name, ties, actives, wells=()):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for box in ties:
        top.shapes(layout.layer(*ACTIV)).insert(pya.DBox(*box))
        top.shapes(layout.layer(*PSD)).insert(pya.DBox(*box))
    for box in actives:
        top.shapes(layout.layer(*ACTIV)).insert(pya.DBox(*box))
    for box in wells:
        top.shapes(layout.layer(*NWELL)).insert(pya.DBox(*box))
    layout.write(os.path.join(out, name + ".gds"))


out = globals().get("out")
if not out:
    raise SystemExit("tie_layouts.py: give -rd out=FOLDER")
os.makedirs(out, exist_ok=True)

TIE = (-1, 0, 0, 1)
write("near", [TIE], [(10, 0, 19, 1)])                          # 19.0: the far end at x = 19
write("far", [TIE], [(10, 0, 21, 1)])                           # 21.0
write("long", [TIE], [(2, 0, 25, 1)])                           # 25.0: one region, its near end 2 um away
write("diagonal", [(-1, -1, 0, 0)], [(11, 16, 12, 17)])         # 20.81 = hypot(12, 17); 17.0 along either axis
write("two_near_first", [TIE], [(4, 0, 8, 1), (4, 5, 15, 6)])   # 15.81 = hypot(15, 5): the second region
write("two_far_first", [TIE], [(4, 5, 15, 6), (4, 0, 8, 1)])    # 15.81, the regions written in the other order
write("ring", [(0, 0, 40, 1), (0, 39, 40, 40), (0, 0, 1, 40), (39, 0, 40, 40)],
      [(15, 15, 25, 25)])                                       # 19.0: the active's centre, to the ring's inside
write("in_well", [TIE], [(10, 0, 12, 1), (30, 0, 31, 1)], [(29, -1, 32, 2)])  # 12.0: the 31 um one is in NWell
write("no_tie", [], [(10, 0, 12, 1)])                           # no tie: must fail
write("no_active", [TIE], [])                                   # nothing to judge: must fail
