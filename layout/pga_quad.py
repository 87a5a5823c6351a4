"""pga_quad layout: the bias-offset quad (cells/pga_quad.spice) drawn from the kit's PCells.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pga_quad.py    (make layout)

writes build/gds/pga_quad.gds. LVS (signoff's Magic + netgen) holds it to the schematic.

Floor plan, bottom to top: substrate-tie ring around everything; the tail in two rows of 48 fingers of 5u/0.35u
(one PCell each), its diode finger and then a dummy finger at the end of the lower row; a dummy row; the 4 x 4 array
of quad units in two mirrored row pairs, each pair sharing a gate channel between its rows; a dummy row. Dummy
columns (two fingers each) close the array at the sides. All dummies have gate, source and drain on vss (LVS drops them).

Substrate ties: besides the ring, a ptap1 strip from side to side in each of the three 1 um gaps where two rows face
each other with their source/drain edges (below the array, between the row pairs, above the array), its Metal1 joined
to the ring's at both ends. Every quad row then has one such strip along it, and every point of N+ active is within
20 um of a tie (LU.b, read for each part of the active; layout/tie_reach.py checks it in make layout).

Common centroid: the four devices M1..M4, four units each (nmos 20u/0.8u, ng=4), in a 4 x 4 Latin square that is
point-symmetric about the array's centre: every device has one unit in each row and each column, so its centroid
is the array's centre in both axes. The left-right mirror of the array swaps M1<->M3 and M2<->M4, which is the
p<->n swap of the nets (fp<->fn, ga_p<->ga_n, gb_p<->gb_n): fp's bus and the p gates sit on the left, fn's bus and
the n gates on the right, at mirrored places, with tracks of equal length and layer. The track orders that a
mirror cannot copy (drain tracks inside a row, gate tracks in a channel) are swapped between the two row pairs.

Wiring: Metal1 on the devices' source/drain strips (widened to 0.36 um), Metal2 tracks along the rows (drain,
source) and channels (gates), Metal3 buses up the sides. Current (kit, 11 years at 105 C): Metal1 1 mA/um
(0.36 mA up to 0.36 um), Metal2/Metal3 2 mA/um, Via1/Via2 0.4 mA a cut, Cont 0.3 mA. The tail carries up to
~5.5 mA at ff_cold; widths are set for it below.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawkit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "pga_quad.gds")

# ---- sizes and counts (cells/pga_quad.spice) -----------------------------------------------------------------
UNIT = {"w": "20u", "l": "0.8u", "ng": "4"}        # one quad unit: 4 fingers of 5 um; each device is 4 units
DUMMY_SIDE = {"w": "10u", "l": "0.8u", "ng": "2"}  # dummy column unit: same finger, two fingers
TAIL_PART = {"w": "240u", "l": "0.35u", "ng": "48"}  # the tail as 2 parts of 48 fingers (96 x 5u/0.35u in all)
TAIL_PARTS = 2
DIODE = {"w": "2.5u", "l": "0.35u", "ng": "1"}     # the tail mirror's diode: one 2.5u/0.35u finger (192:1)
FINGER_H = 5.0                                     # finger width (um): every device's active height

# Latin square of devices by row (bottom to top) and column (left to right); point-symmetric about the centre
PATTERN = [["M1", "M2", "M4", "M3"],
           ["M4", "M3", "M1", "M2"],
           ["M2", "M1", "M3", "M4"],
           ["M3", "M4", "M2", "M1"]]
GATE = {"M1": "gb_p", "M2": "ga_n", "M3": "gb_n", "M4": "ga_p"}
DRAIN = {"M1": "fn", "M2": "fn", "M3": "fp", "M4": "fp"}

# ---- geometry (um) ---------------------------------------------------------------------------------------------
UNIT_GAP = 1.0      # active to active between units of a row
ROW_GAP = 1.0       # active to active between rows whose gate straps face away
BAR = (0.40, 0.80)  # poly gate strap, from the active's edge
M1BAR = (0.45, 0.75)  # Metal1 over the strap's contacts
CH_T0 = 1.15        # first gate track's centre from the active's edge (channel side)
CH_PITCH = 0.70     # gate tracks: 0.40 wide, 0.30 apart (no DC current)
CH_W = 0.40
CHANNEL = 4.40      # active to active across a gate channel: 4 tracks with 0.22 um to the other row's strap
STRIP_W = 0.36      # source/drain Metal1 strips: 0.36 um carries 0.36 mA (a unit strip sees <= 0.35 mA)
STUB_W = 0.30       # Metal1 from a gate strap to its channel track
# drain/source tracks across a row, from the active's edge away from the channel: (low, mid, high)
TRACKS = ((0.25, 1.55), (1.85, 3.15), (3.45, 4.75))  # 1.30 um Metal2: 2.6 mA each; a row track carries <= 1.4 mA
# tail rows: Metal2 vss (lower) and vs_q (upper) tracks over the active, 2.15 um: 4.3 mA each, tapped at both ends
TAIL_TRACKS = {"vss": (0.20, 2.35), "vs_q": (2.65, 4.80)}
RING_W = 1.0
# Metal3 buses on the left of the array (x from the array's left edge); the right side is their mirror
BUS = {"fp": (-4.0, -1.0),      # 3.0 um: 6 mA, the whole tail in one drain at the extreme
       "vs_q": (-6.5, -4.5),    # 2.0 um a side, two sides: 8 mA
       "ga_p": (-7.6, -7.0), "gb_p": (-8.7, -8.1)}
TAIL_BUS_VSS = (-3.5, -1.5)     # 2.0 um a side under the array's fp/fn buses, down to the ring
MIRROR_NET = {"fp": "fn", "ga_p": "ga_n", "gb_p": "gb_n", "vs_q": "vs_q"}
RING_GAP = 0.6                  # from the outermost bus to the ring
TIE_L = 0.30                    # tie strip in a 1.0 um row gap: its pSD 0.32 um from the rows' gates (pSD.j 0.30)
TIE_END = 0.5                   # tie strip's Activ short of the ring's: no contact of the two within Cnt.b's 0.18 um


def main():
    d = drawkit.Drawing("pga_quad")
    unit = d.variant("nmos", UNIT)
    side = d.variant("nmos", DUMMY_SIDE)
    unit_w = d.active_of(unit).width()
    side_w = d.active_of(side).width()

    # x of each column's active: dummy, 4 units, dummy
    xs = [0.0]
    xs.append(side_w + UNIT_GAP)
    for _ in range(3):
        xs.append(xs[-1] + unit_w + UNIT_GAP)
    xs.append(xs[-1] + unit_w + UNIT_GAP)
    width = xs[-1] + side_w
    mirror = lambda x: width - x  # noqa: E731

    # rows: (y of the active's lower edge, strap on top?)
    rows = []
    y = 0.0
    for pair in range(2):
        rows.append((y, True))
        y += FINGER_H + CHANNEL
        rows.append((y, False))
        y += FINGER_H + ROW_GAP
    dummy_top = (y, True)
    dummy_bottom = (-ROW_GAP - FINGER_H, False)

    def Y(row, rel):
        """Absolute y of a height measured from the active's edge away from the strap."""
        y0, up = row
        return y0 + rel if up else y0 + FINGER_H - rel

    def span(row, r0, r1):
        a, b = Y(row, r0), Y(row, r1)
        return min(a, b), max(a, b)

    ring_x0 = BUS["gb_p"][0] - RING_GAP - RING_W
    ring_x1 = mirror(ring_x0)

    # gaps where two rows face each other with their source/drain edges: (lower row's top, upper row's bottom)
    tie_gaps = [(dummy_bottom[0] + FINGER_H, rows[0][0]), (rows[1][0] + FINGER_H, rows[2][0]),
                (rows[3][0] + FINGER_H, dummy_top[0])]

    def hbox(layer, x0, x1, row, r0, r1):
        """A box from x0 to x1 between two heights measured from the row's active edge (see Y)."""
        return d.box(layer, x0, *span(row, r0, r1)[:1], x1, span(row, r0, r1)[1])

    def gate_strap(x, cell, row, m1_x=None, top=FINGER_H):
        """Poly strap over the gate fingers with a contact on each, Metal1 over it, its lower edge at `top` above
        the row's active edge. Returns the Metal1 bar's x."""
        gates = d.shapes_of(cell, "GatPoly")
        g0, g1 = x + gates[0].left, x + gates[-1].right
        h = d.active_of(cell).height()  # a shorter device (the diode) sits on the row's lower edge
        for g in gates:
            hbox("GatPoly", x + g.left, x + g.right, row, h - 0.05, top + BAR[0])
            c = x + g.center().x
            hbox("Cont", c - 0.08, c + 0.08, row, top + 0.52, top + 0.68)
        hbox("GatPoly", g0, g1, row, top + BAR[0], top + BAR[1])
        bx0, bx1 = m1_x or (g0, g1)
        hbox("Metal1", bx0, bx1, row, top + M1BAR[0], top + M1BAR[1])
        return bx0, bx1

    def strips(x, cell):
        """x centres of the source/drain Metal1 strips, left to right (source first)."""
        return [x + s.center().x for s in d.shapes_of(cell, "Metal1") if s.height() > 0.6 * d.active_of(cell).height()]

    def widen(row, xc, r0=0.0, r1=FINGER_H):
        hbox("Metal1", xc - STRIP_W / 2, xc + STRIP_W / 2, row, r0, r1)

    def dummy(x, cell, row, bar_x=None, top=FINGER_H):
        """A dummy unit: strips run up to the strap's Metal1, so gate, source and drain are one net (vss)."""
        d.place(cell, x, row[0], flip=not row[1])
        xc_all = strips(x, cell)
        lo, hi = bar_x or (x + d.shapes_of(cell, "GatPoly")[0].left, x + d.shapes_of(cell, "GatPoly")[-1].right)
        gate_strap(x, cell, row, (min(lo, xc_all[0] - STRIP_W / 2), max(hi, xc_all[-1] + STRIP_W / 2)), top)
        for xc in xc_all:
            widen(row, xc, 0.0, top + M1BAR[0] + 0.05)
        return xc_all

    # ---- the array -------------------------------------------------------------------------------------------
    # track of each net in each row; gate tracks of each channel (from the lower row of the pair upward)
    row_tracks = [{"fp": 2, "vs_q": 1, "fn": 0}, {"fp": 2, "vs_q": 1, "fn": 0},
                  {"fn": 2, "vs_q": 1, "fp": 0}, {"fn": 2, "vs_q": 1, "fp": 0}]
    channel_gates = [["ga_p", "gb_p", "gb_n", "ga_n"], ["ga_n", "gb_n", "gb_p", "ga_p"]]
    channel_y = {}  # (pair, net) -> track centre
    for pair in range(2):
        lower = rows[2 * pair]
        for k, net in enumerate(channel_gates[pair]):
            channel_y[pair, net] = Y(lower, FINGER_H + CH_T0 + k * CH_PITCH)

    vias = {}
    for r, row in enumerate(rows):
        pair = r // 2
        for c in range(4):
            dev = PATTERN[r][c]
            x = xs[c + 1]
            d.place(unit, x, row[0], flip=not row[1])
            gate_strap(x, unit, row)
            # stub from the strap to this device's gate track: left part of the unit in the lower row of the
            # pair, right part in the upper one, so the two rows' stubs never meet
            yt = channel_y[pair, GATE[dev]]
            sx = x + (1.00 if row[1] else unit_w - 1.30)
            ys = Y(row, FINGER_H + M1BAR[1])
            d.box("Metal1", sx, ys, sx + STUB_W, yt + (0.15 if row[1] else -0.15))
            d.via("Via1", sx, yt - 0.15, sx + STUB_W, yt + 0.15)
            d.box("Metal2", sx - 0.05, yt - CH_W / 2, sx + STUB_W + 0.05, yt + CH_W / 2)
            # strips: sources to the vs_q track, drains to the device's drain track
            for i, xc in enumerate(strips(x, unit)):
                widen(row, xc)
                net = "vs_q" if i % 2 == 0 else DRAIN[dev]
                t0, t1 = span(row, *TRACKS[row_tracks[r][net]])
                vias[net] = vias.get(net, 0) + d.cuts("Via1", xc - STRIP_W / 2, t0, xc + STRIP_W / 2, t1)
                d.box("Metal1", xc - STRIP_W / 2, t0, xc + STRIP_W / 2, t1)
        # dummy columns: strap Metal1 runs out to the ring
        dummy(xs[0], side, row, (ring_x0 + RING_W / 2, xs[0] + d.shapes_of(side, "GatPoly")[-1].right))
        dummy(xs[5], side, row, (xs[5] + d.shapes_of(side, "GatPoly")[0].left, ring_x1 - RING_W / 2))

    # dummy rows: one Metal1 bar from ring to ring over all their straps
    for row in (dummy_bottom, dummy_top):
        bar = (ring_x0 + RING_W / 2, ring_x1 - RING_W / 2)
        dummy(xs[0], side, row, bar)
        for c in range(4):
            dummy(xs[c + 1], unit, row, bar)
        dummy(xs[5], side, row, bar)

    # ---- Metal2 tracks and Metal3 buses of the array -----------------------------------------------------------
    def bus(net, side_right):
        x0, x1 = BUS[net]
        return (mirror(x1), mirror(x0)) if side_right else (x0, x1)

    def track_extent(net):
        """A net's tracks run from its own bus across the whole array (mirror nets: equal length)."""
        if net == "vs_q":
            return bus("vs_q", False)[0], bus("vs_q", True)[1]
        right = net in ("fn", "ga_n", "gb_n")
        base = net if not right else {v: k for k, v in MIRROR_NET.items()}[net]
        return (0.0, bus(base, True)[1]) if right else (bus(base, False)[0], width)

    bus_y = {}
    for r, row in enumerate(rows):
        for net, t in row_tracks[r].items():
            t0, t1 = span(row, *TRACKS[t])
            x0, x1 = track_extent(net)
            d.box("Metal2", x0, t0, x1, t1)
            for right in ((False, True) if net == "vs_q" else (net == "fn",)):
                bx0, bx1 = bus({"fn": "fp"}.get(net, net), right)
                d.via("Via2", bx0, t0, bx1, t1)
                bus_y.setdefault((net, right), []).extend([t0, t1])
    for (pair, net), yc in channel_y.items():
        x0, x1 = track_extent(net)
        d.box("Metal2", x0, yc - CH_W / 2, x1, yc + CH_W / 2)
        right = net in ("ga_n", "gb_n")
        bx0, bx1 = bus({"ga_n": "ga_p", "gb_n": "gb_p"}.get(net, net), right)
        d.via("Via2", bx0, yc - CH_W / 2, bx1, yc + CH_W / 2)
        bus_y.setdefault((net, right), []).extend([yc - CH_W / 2, yc + CH_W / 2])

    # ---- the tail ------------------------------------------------------------------------------------------------
    part = d.variant("nmos", TAIL_PART)
    diode = d.variant("nmos", DIODE)
    part_w = d.active_of(part).width()
    diode_w, diode_h = d.active_of(diode).width(), d.active_of(diode).height()
    tail_x = width / 2 - part_w / 2
    top_of_tail = Y(dummy_bottom, FINGER_H + BAR[1]) - 0.9  # poly strap of the dummy row, then a gap
    tail_rows = []
    y = top_of_tail - BAR[1] - FINGER_H
    for p in range(TAIL_PARTS):
        tail_rows.append((y, True))
        y -= FINGER_H + BAR[1] + 0.6
    strap_x = (bus("vs_q", True)[1] + 0.5, bus("vs_q", True)[1] + 1.5)  # itail: Metal2 up the right side
    vss_bus = {False: TAIL_BUS_VSS, True: (mirror(TAIL_BUS_VSS[1]), mirror(TAIL_BUS_VSS[0]))}
    for p, row in enumerate(tail_rows):
        d.place(part, tail_x, row[0])
        last = p == TAIL_PARTS - 1
        diode_x = tail_x + part_w + UNIT_GAP
        end_x = diode_x + diode_w + UNIT_GAP  # the diode's dummy
        xs_strips = strips(tail_x, part)
        if last:  # the diode finger at the end of the lower row, its gate in the same poly strap
            d.place(diode, diode_x, row[0])
            dg = d.shapes_of(diode, "GatPoly")[0]
            gate_strap(diode_x, diode, row, (diode_x + dg.left, diode_x + dg.right))
        gate_strap(tail_x, part, row, (tail_x + d.shapes_of(part, "GatPoly")[0].left, strap_x[1]))
        if last:
            # the poly strap continues from the last tail finger to the diode's gate
            hbox("GatPoly", tail_x + d.shapes_of(part, "GatPoly")[-1].left, diode_x + dg.right, row, FINGER_H + BAR[0], FINGER_H + BAR[1])
        for net, (r0, r1) in TAIL_TRACKS.items():
            t0, t1 = span(row, r0, r1)
            x0 = bus(net, False)[0] if net == "vs_q" else vss_bus[False][0]
            x1 = bus(net, True)[1] if net == "vs_q" else max(vss_bus[True][1], end_x + diode_w + 0.1 if last else 0)
            d.box("Metal2", x0, t0, x1, t1)
            for right in (False, True):
                bx0, bx1 = bus(net, right) if net == "vs_q" else vss_bus[right]
                d.via("Via2", bx0, t0, bx1, t1)
                if net == "vs_q":
                    bus_y.setdefault(("vs_q", right), []).extend([t0, t1])
                else:
                    bus_y.setdefault(("vss", right), []).extend([t0, t1])
        for i, xc in enumerate(xs_strips):
            widen(row, xc)
            net = "vss" if i % 2 == 0 else "vs_q"
            t0, t1 = span(row, *TAIL_TRACKS[net])
            vias[net] = vias.get(net, 0) + d.cuts("Via1", xc - STRIP_W / 2, t0, xc + STRIP_W / 2, t1)
            d.box("Metal1", xc - STRIP_W / 2, t0, xc + STRIP_W / 2, t1)
        if last:
            ds, dd = strips(diode_x, diode)
            widen(row, ds, 0.0, d.active_of(diode).height())
            t0, t1 = span(row, *TAIL_TRACKS["vss"])
            d.cuts("Via1", ds - STRIP_W / 2, t0, ds + STRIP_W / 2, t1)
            widen(row, dd, 0.0, FINGER_H + M1BAR[0] + 0.05)  # drain up to the strap: the diode's gate-drain short
            # The diode's dummy has its strap just above its own active, under the tail strap's Metal1 that
            # runs over it to the itail column; its strips drop to the vss track.
            for xc in dummy(end_x, diode, row, top=diode_h):
                d.cuts("Via1", xc - STRIP_W / 2, t0, xc + STRIP_W / 2, t1)
        # the strap's Metal1 meets the itail Metal2 column
        m0, m1 = span(row, FINGER_H + M1BAR[0], FINGER_H + M1BAR[1])
        d.cuts("Via1", strap_x[0], m0, strap_x[1], m1)
    ys = [span(row, FINGER_H + M1BAR[0], FINGER_H + M1BAR[1]) for row in tail_rows]
    d.box("Metal2", strap_x[0], min(a for a, _ in ys), strap_x[1], max(b for _, b in ys))
    for a, b in ys:
        d.box("Metal2", strap_x[0], a, strap_x[1], b)

    # ---- ring, tie strips, bus columns, vss to the ring ----------------------------------------------------------
    ring_y0 = tail_rows[-1][0] - 0.18 - 0.8 - RING_W
    ring_y1 = Y(dummy_top, FINGER_H + BAR[1]) + 0.6 + RING_W
    d.ring(ring_x0, ring_y0, ring_x1, ring_y1, RING_W)
    for lo, hi in tie_gaps:
        ty = (lo + hi) / 2 - TIE_L / 2
        tie = d.ptap(ring_x0 + RING_W + TIE_END, ty, ring_x1 - RING_W - TIE_END, ty + TIE_L)
        band = d.shapes_of(tie, "Metal1")
        # the PCell's Metal1 band, carried out to the ring's
        d.box("Metal1", ring_x0 + RING_W / 2, ty + min(b.bottom for b in band), ring_x1 - RING_W / 2, ty + max(b.top for b in band))
    for right in (False, True):
        bx0, bx1 = vss_bus[right]
        d.via("Via1", bx0, ring_y0 + 0.05, bx1, ring_y0 + RING_W - 0.05)
        d.via("Via2", bx0, ring_y0 + 0.05, bx1, ring_y0 + RING_W - 0.05)
        bus_y.setdefault(("vss", right), []).extend([ring_y0 + 0.05, ring_y0 + RING_W - 0.05])

    label_at = {}
    for (net, right), yy in bus_y.items():
        base = {"fn": "fp", "ga_n": "ga_p", "gb_n": "gb_p"}.get(net, net)
        bx0, bx1 = vss_bus[right] if net == "vss" else bus(base, right)
        y0, y1 = min(yy), max(yy)
        d.box("Metal3", bx0, y0, bx1, y1)
        label_at.setdefault(net, (bx0, y1 - 0.6, bx1, y1))
    for net in ("ga_p", "gb_p", "ga_n", "gb_n", "fp", "fn", "vss"):
        d.label("Metal3", net, *label_at[net])
    ya, yb = ys[0]
    d.label("Metal2", "itail", strap_x[0], ya, strap_x[1], yb)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.write(OUT)
    print(f"pga_quad: {ring_x1 - ring_x0:.2f} x {ring_y1 - ring_y0:.2f} um = {(ring_x1 - ring_x0) * (ring_y1 - ring_y0):.0f} um^2; "
          f"Via1 cuts on strips: " + ", ".join(f"{k} {v}" for k, v in sorted(vias.items())) + f"; wrote {os.path.relpath(OUT, ROOT)}")


main()
