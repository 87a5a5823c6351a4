"""pga_fvs layout: the floating voltage source's four flipped voltage followers (cells/pga_fvs.spice), drawn from
the kit's PCells.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pga_fvs.py    (make layout)

writes build/gds/pga_fvs.gds. LVS (signoff's Magic + netgen) holds it to the schematic: every schematic instance is
one PCell instance here, with the sizes of DEVICES below.

Floor plan (ROWS), bottom to top: four rows of x's gate capacitors C_b (one 40-finger PCell each: A's pair, then
B's), two rows of B sinks, the A sinks, the two rows of follower M1 units, the NMOS cascodes with the R_x resistors and the vc
bias stack, the vdd row (fold sources, feedback devices, bias diode). Each row has a wiring channel below and above
it. In a row every device is one PCell, its gate fingers joined by a poly strap on the row's gate side, its
source/drain Metal1 strips joined per net by Metal2 tracks over the active. Each terminal climbs on a Metal3 riser
straight into the channel on its side (gates to the strap's side; sources, drains and ties to the other), where
each net has a Metal4 bus along the channel: the lower half of a channel takes the nets of the row below, the upper
half those of the row above (risers from the two sides never cross), and one net met from both sides may share a bus
between the halves. A resistor (the kit's rppd PCell, its body along y) is an item of its NMOS row: each contact head
climbs to a riser, the one on the strap's side to that channel. A net with buses in more than one channel is joined
by a Metal5 column over the rows, at the free place nearest the mean x of its risers, so that a bus spans its own
risers and that column only; vss alone has a Metal3 column at the block's left side, down to the substrate-tie ring
around the block. Ports are labelled on their Metal4 buses.

The cascode row sits between the follower rows and the vdd row, with each R_x beside its cascode: x (Mc's drain,
R_x, Mp's drain, Mf's gate) then spans the vdd row only, and R_x's other end (rk) runs down to its C_b, where the
wire sits in parallel with ~1.5 pF. C_b needs no matching beyond A against A and B against B: Cap and Can share
the lowest pair of rows, Cbp and Cbn the next.

Substrate ties: ptap1 at the ends of every NMOS row and between the groups of A's sink units, and a ptap1 strip under the vss
bus of each channel between two NMOS rows (tied to the bus at the vss risers), so that every NMOS active has a tie
within ~20 um (LU.b; the kit's deck checks it per active region, the 95 um capacitors included).

Wells: a PMOS row is cut into n-well islands, one per run of items on one bulk net, each with its own ntap1 tie:
every follower's M1 units (bulk = source = output) in islands of their own, tied to the output; the vdd row one
island on vdd with three ties (LU.a). Islands on different nets are 1.8 um apart (NW.b1).

Matching: the M1 units of the four followers form a 2 x 2 common centroid of islands over the two follower rows:
ap's units at the left end of the lower row and the right end of the upper, an's the other way round, B's islands
likewise inside them; the upper row is the lower one's mirror image, so each follower's centroid is the array's
centre. Each island closes with a dummy finger at both ends. The sinks are drawn as the cell's units, each a PCell
of two fingers on a shared drain (the drain area of one 16- or 19-finger device): A's 8 a side interleaved PNNP in
one row, symmetric about the centre; B's 9 a side and one single finger over two rows, the upper the lower one's
mirror image with the sides swapped, so that each side's centroid lies within ~0.4 um of the centre in x and 1/19
of a row pitch in y. Every sink row ends in a dummy finger.

Current (kit, Metal1 1 mA/um, Metal2..Metal4 2 mA/um, a via cut 0.4 mA): the largest branch is follower B's sink,
19 units of the ibnb diode, 280 uA at sf_hot (isrc 14.7 uA), in ten PCells, each drain on its own Via2 cut and
0.3 um riser (0.4 / 0.6 mA); B's feedback device carries I1, ~190 uA; the supplies carry the whole block, 1.02 / 1.03 mA at
fs_hot / sf_hot (benches/fvs_vb.sp idd_ua, extracted, signoff run signoff/pga_fvs.toml), on 1 um buses and columns.

Wiring (signoff extract signoff/pga_fvs.toml, capacitance only, each net's total): ga_p / ga_n 49 / 50 fF (17 of it to
d1ap / d1an, inside the M1 units), gb_p / gb_n 35 / 34 fF; xap / xbp / xan / xbn 12.2 / 13.3 / 12.2 / 13.4 fF;
d1ap / d1bp / d1an / d1bn 63 / 60 / 60 / 58 fF (each side's interleaved sink units spread its d1 bus over the whole
row). Buses and columns sit 0.6 um apart (0.26 um cost follower A 2.6 deg of margin in the
first round). Two earlier cuts of this round, from the same extraction: with every column at the block's sides the
buses ran out to them: x 26-32 fF (9 fF between xap and xbp, whose columns ran side by side), ga/gb 51-55 fF with
17 fF between gb_p and gb_n; with the cascode row moved up beside the vdd row (still side columns) x 21-26 fF.
Whole pga on this extraction (signoff sim signoff/pga.toml fvs, pga_quad extracted, the other blocks' schematics):
the follower loops cross at 713 / 505 MHz with 64.0 / 69.3 deg (A / B) at fs_hot, 757 / 568 MHz with 60.1 / 61.8 deg
at sf_hot and 485 / 377 MHz with 72.2 / 72.6 deg at ff_cold.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import drawkit  # noqa: E402
import pya  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "pga_fvs.gds")

# ---- devices of cells/pga_fvs.spice: name -> (type, drain, gate, source, bulk, w, l, ng) -------------------------
# sizes as the cell gives them (LVS holds them to it); per follower k = ap, bp, an, bn
M1_A = ("20u", "0.3u", 4)   # follower A's M1: 6 units of 4 fingers of 5 um
M1_B = ("14u", "0.7u", 2)   # follower B's M1: 4 units of 2 fingers of 7 um
UNITS = {"a": 6, "b": 4}
SINK = {"a": ("10u", "2u", 2), "b": ("10u", "2.5u", 2)}     # sink pairs on a shared drain: A 8, B 9 (+1 single)
SINK_UNITS = {"a": 8, "b": 9}
SINK_ONE = ("5u", "2.5u", 1)                                 # B's odd unit, one finger
SINK_BIAS = {"a": "ibn", "b": "ibnb"}
CASC = ("20u", "0.2u", 4)                                    # NMOS folded cascode Mc
PSRC = ("24u", "1u", 6)                                      # PMOS fold source Mp (units of the ibp diode)
FB = {"a": ("16u", "0.13u", 4), "b": ("32u", "0.13u", 8)}    # PMOS feedback device Mf
RX = {"a": ("0.5u", "4u"), "b": ("0.5u", "2.7u")}            # x's series resistor R_x (rppd): w, l
CAP = ("200u", "2u", 40)                                     # NMOS gate capacitor C_b behind R_x
DEVICES = {
    "Mdp": ("pmos", "ibp", "ibp", "vdd", "vdd", "4u", "1u", 1),
    "Mdn": ("nmos", "ibn", "ibn", "vss", "vss", "5u", "2u", 1),
    "Mdnb": ("nmos", "ibnb", "ibnb", "vss", "vss", "5u", "2.5u", 1),
    "Mvb": ("pmos", "vc", "ibp", "vdd", "vdd", "4u", "1u", 1),
    "Mv2": ("nmos", "vc", "vc", "vm", "vss", "4u", "0.2u", 1),
    "Mv1": ("nmos", "vm", "vm", "vss", "vss", "10u", "2u", 2),
}
# resistors: name -> ("rppd", end on the row's gate side, end on its source/drain side, w, l)
for side, inp in (("p", "inp"), ("n", "inn")):
    for f in "ab":
        k = f + side
        out = f"g{f}_{side}"
        for u in range(1, UNITS[f] + 1):
            DEVICES[f"M1{k}{u}"] = ("pmos", f"d1{k}", inp, out, out) + (M1_A if f == "a" else M1_B)
        for u in range(1, SINK_UNITS[f] + 1):
            DEVICES[f"Ms{k}{u}"] = ("nmos", f"d1{k}", SINK_BIAS[f], "vss", "vss") + SINK[f]
        if f == "b":
            DEVICES[f"Ms{k}10"] = ("nmos", f"d1{k}", SINK_BIAS[f], "vss", "vss") + SINK_ONE
        DEVICES[f"Mc{k}"] = ("nmos", f"x{k}", "vc", f"d1{k}", "vss") + CASC
        DEVICES[f"Mp{k}"] = ("pmos", f"x{k}", "ibp", "vdd", "vdd") + PSRC
        DEVICES[f"Mf{k}"] = ("pmos", out, f"x{k}", "vdd", "vdd") + FB[f]
        DEVICES[f"R{k}"] = ("rppd", f"r{k}", f"x{k}") + RX[f]
        DEVICES[f"C{k}"] = ("nmos", "vss", f"r{k}", "vss", "vss") + CAP

PORTS = ["vdd", "vss", "inp", "inn", "ga_p", "gb_p", "ga_n", "gb_n", "ibp", "ibn", "ibnb"]


def dummy(like, net, ng=1):
    """A dummy of `ng` fingers of the same finger as device `like`, all terminals on `net` (LVS drops it)."""
    t, *_, w, l, n = DEVICES[like]
    wf = float(w[:-1]) / n
    return ("dummy", t, {"w": f"{wf * ng:g}u", "l": l, "ng": str(ng)}, net)


def tap(net):
    return ("tap", net)


def island(k, units, mirror=False):
    """A follower's n-well island: its tie, a dummy, its M1 units, a dummy; all on the follower's output. mirror puts
    the tie on the right (the upper row of the array is the lower one's mirror image)."""
    out = {"ap": "ga_p", "an": "ga_n", "bp": "gb_p", "bn": "gb_n"}[k]
    first = f"M1{k}{units[0]}"
    items = [tap(out), dummy(first, out)] + [f"M1{k}{u}" for u in units] + [dummy(first, out)]
    return items[::-1] if mirror else items


SINK_COUNT = {}


def sinks(f, pattern):
    """Follower f's sink row from a pattern: P / N a pair unit of the inp / inn side, p / n the single unit (B), | a
    tie; pair units numbered on from the rows before, a one-finger dummy and a tie at each end."""
    count = SINK_COUNT.setdefault(f, {"p": 0, "n": 0})
    items = [tap("vss"), dummy(f"Ms{f}p1", "vss", 1)]
    for c in pattern:
        if c == "|":
            items.append(tap("vss"))
        elif c in "PN":
            side = c.lower()
            count[side] += 1
            items.append(f"Ms{f}{side}{count[side]}")
        else:
            items.append(f"Ms{f}{c}10")
    return items + [dummy(f"Ms{f}p1", "vss", 1), tap("vss")]


# ---- floor plan: rows bottom to top, (type, gate side, items) -----------------------------------------------------
# Every row is a mirror image about the block's vertical axis, p side left, n side right (the follower rows cross
# over: the upper is the lower one's mirror). The capacitors one to a row (40 fingers, ~96 um), the rows of a pair
# facing each other across a vss-only channel (its tie strip). The M1 units in two rows, a 2 x 2 common centroid of
# islands: ap's units sit at the left end of the lower row and the right end of the upper, an's the other way round,
# and B's likewise inside them, so that each follower's centroid is the array's centre. Sink units interleaved:
# B's over two rows (the upper the lower one's mirror with the sides swapped), A's PNNP in one row with ties between.
ROWS = [
    ("nmos", "down", [tap("vss"), "Cap", tap("vss")]),
    ("nmos", "up", [tap("vss"), "Can", tap("vss")]),
    ("nmos", "down", [tap("vss"), "Cbp", tap("vss")]),
    ("nmos", "up", [tap("vss"), "Cbn", tap("vss")]),
    ("nmos", "down", sinks("b", "PNPNPNnPNP")),
    ("nmos", "up", sinks("b", "NPNpPNPNPN")),
    ("nmos", "down", sinks("a", "PNNP|PNNP|PNNP|PNNP")),
    ("pmos", "up", island("ap", [1, 2, 3]) + island("bp", [1, 2]) + island("bn", [1, 2]) + island("an", [1, 2, 3])),
    ("pmos", "down", island("an", [4, 5, 6], True) + island("bn", [3, 4], True) + island("bp", [3, 4], True)
     + island("ap", [4, 5, 6], True)),
    ("nmos", "down", [tap("vss"), "Rap", "Mcap", "Mcbp", "Rbp", "Mv1", "Mv2", tap("vss"), "Mdn", "Mdnb", "Rbn", "Mcbn",
                      "Mcan", "Ran", tap("vss")]),
    ("pmos", "up", [tap("vdd"), "Mpap", "Mfap", "Mpbp", "Mfbp", "Mvb", tap("vdd"), "Mdp", "Mfbn", "Mpbn", "Mfan",
                    "Mpan", tap("vdd")]),
]

# ---- geometry (um) -------------------------------------------------------------------------------------------------
GAP = 1.0           # active to active inside a well or an NMOS row
WELL_ENC = 0.40     # n-well beyond a p-active or tap (NW.c 0.31)
WELL_SPACE = 1.80   # n-wells on different nets (NW.b1)
BAR = (0.40, 0.80)  # poly gate strap, from the row's active edge on the strap side
M1BAR = (0.45, 0.75)
STRIP_W = 0.28      # source/drain Metal1 strips widened (the PCell draws 0.16)
PAD = 0.30          # Metal2 pads and Metal3 risers
PAD_H = 0.50        # a pad's other side: 0.15 um^2 (M2.d 0.144)
SD_EXT = 0.60       # a row's extent beyond its active on the source/drain side (well and poly end-caps)
GATE_EXT = 0.90     # ... on the strap side
BUS_W = 0.36        # Metal4 buses: 0.7 mA (kit: 2 mA/um); a signal net carries at most ~0.2 mA
BUS_SPACE = 0.60      # wide for less coupling between long parallel buses (the outputs to the d1 nodes and to each other)
POWER = {"vdd": 1.0, "vss": 1.0}  # supply buses and columns: 2 mA; the block draws 0.81 mA at sf_hot (fvs_vb)
CH_MARGIN = 0.30
MIN_CH = 2.0        # channel height at least (two wells on different nets across it need 1.8)
COL_W = 0.40        # Metal3 columns at the sides
COL_SPACE = 0.60      # likewise between the tall columns (the x nodes of A and B run side by side)
COL_GAP = 1.0       # rows' left edge to the first column
RING_W = 1.0
TIE_H = 0.60        # substrate-tie strips along the channels under the vss buses
RING_GAP = 1.0


def snap5(v):
    return round(v / 0.005) * 0.005


def bw(net):
    return POWER.get(net, BUS_W)


def cw(net):
    return POWER.get(net, COL_W)


def main():
    d = drawkit.Drawing("pga_fvs")

    # ---- items: PCell variants and x placement -----------------------------------------------------------------
    placed = []  # per row: list of dicts
    for kind, side, items in ROWS:
        row = []
        for it in items:
            if isinstance(it, str) and DEVICES[it][0] == "rppd":
                _, top, bottom, w, l = DEVICES[it]
                if kind != "nmos":
                    raise ValueError(f"{it}: resistors sit in NMOS rows (off the n-wells)")
                cell = d.variant("rppd", {"w": w, "l": l})
                # footprint: the p+ implant across (the salicide block is 0.02 um wider), the contact heads along
                # (the PCell's origin is the body's lower left corner)
                psd = d.shapes_of(cell, "pSD")
                sal = pya.DBox(min(b.left for b in psd), 0, max(b.right for b in psd), 1)
                heads = d.shapes_of(cell, "Metal1")
                y0, y1 = min(h.bottom for h in heads), max(h.top for h in heads)
                row.append({"name": it, "cell": cell, "res": (sal.left, y0), "nets": {"g": top, "s": bottom},
                            "well": None, "w": sal.width(), "h": y1 - y0})
            elif isinstance(it, str):
                t, dn, g, s, b, w, l, ng = DEVICES[it]
                if t != kind:
                    raise ValueError(f"{it} is {t} in a {kind} row")
                cell = d.variant(t, {"w": w, "l": l, "ng": str(ng)})
                row.append({"name": it, "cell": cell, "nets": {"d": dn, "g": g, "s": s}, "well": b if t == "pmos" else None})
            elif it[0] == "dummy":
                _, t, params, net = it
                cell = d.variant(t, params)
                row.append({"name": None, "cell": cell, "nets": {"all": net}, "well": net if t == "pmos" else None})
            elif it[0] == "tap":
                row.append({"name": None, "cell": None, "nets": {"tap": it[1]}, "well": it[1] if kind == "pmos" else None})
            else:
                raise ValueError(f"unknown item {it}")
        placed.append(row)

    used = [it["name"] for row in placed for it in row if it["name"]]
    missing = sorted(set(DEVICES) - set(used))
    twice = sorted({n for n in used if used.count(n) > 1})
    if missing or twice:
        raise ValueError(f"floor plan: not placed {missing}, placed twice {twice}")

    heights = []
    row_w = []
    for (kind, side, items), row in zip(ROWS, placed):
        hs = [it["h"] if "res" in it else d.active_of(it["cell"]).height() for it in row if it["cell"]]
        H = max(hs)
        heights.append(H)
        x = 0.0
        prev = None
        for it in row:
            if "res" in it:
                pass
            elif it["cell"]:
                a = d.active_of(it["cell"])
                it["w"], it["h"] = a.width(), a.height()
            else:
                it["w"], it["h"] = 1.0, H
            if prev is not None:
                x += GAP if prev["well"] == it["well"] else 2 * WELL_ENC + WELL_SPACE
            it["x"] = x
            x += it["w"]
            prev = it
        row_w.append(x)
    # rows centred on one vertical axis (the matched pairs are mirror images about it)
    widest = max(row_w)
    for row, w in zip(placed, row_w):
        for it in row:
            it["x"] += (widest - w) / 2

    # ---- vertical placement: channel 0, row 0, channel 1, row 1, ... --------------------------------------------
    # which nets each channel carries: from the row below (terminals facing up) and from the row above
    n_rows = len(ROWS)
    from_below = [set() for _ in range(n_rows + 1)]
    from_above = [set() for _ in range(n_rows + 1)]

    def channel_of(r, term):
        side = ROWS[r][1]
        gate_ch = r + 1 if side == "up" else r
        sd_ch = r if side == "up" else r + 1
        return gate_ch if term == "g" else sd_ch

    for r, row in enumerate(placed):
        for it in row:
            for term, net in it["nets"].items():
                c = channel_of(r, term)
                (from_below if c == r + 1 else from_above)[c].add(net)

    # a channel's lower buses take the nets of the row below, its upper buses those of the row above, so that
    # risers from below and from above never cross in Metal3. A net met from both sides gets a bus in each half,
    # except one (vss where it can, else the first by name), whose single bus sits between the halves.
    bus_order = []
    for c in range(n_rows + 1):
        both = sorted(from_below[c] & from_above[c], key=lambda n: (n != "vss", n))
        mid = both[:1]
        bus_order.append([(n, "below") for n in sorted(from_below[c] - set(mid))] + [(n, "mid") for n in mid]
                         + [(n, "above") for n in sorted(from_above[c] - set(mid))])

    ch_y = []   # (y0, y1) of each channel
    row_y = []  # y of each row's active edge on the source/drain side... stored as the row's active bottom
    y = 0.0
    for c in range(n_rows + 1):
        h = max(MIN_CH, 2 * CH_MARGIN + sum(bw(n) + BUS_SPACE for n, _ in bus_order[c]))
        ch_y.append((y, y + h))
        y += h
        if c < n_rows:
            side = ROWS[c][1]
            below = SD_EXT if side == "up" else GATE_EXT
            above = GATE_EXT if side == "up" else SD_EXT
            row_y.append(y + below)
            y += below + heights[c] + above

    bus_y = {}
    for c, nets in enumerate(bus_order):
        y0, y1 = ch_y[c]
        yy = (y0 + y1) / 2 - sum(bw(n) + BUS_SPACE for n, _ in nets) / 2 + BUS_SPACE / 2
        for key in nets:
            bus_y[(c,) + key] = yy + bw(key[0]) / 2
            yy += bw(key[0]) + BUS_SPACE

    def Y(r, rel):
        """Absolute y of a height measured from row r's active edge on the source/drain side, towards the strap."""
        H = heights[r]
        return row_y[r] + rel if ROWS[r][1] == "up" else row_y[r] + H - rel

    def hbox(layer, x0, x1, r, r0, r1):
        a, b = Y(r, r0), Y(r, r1)
        return d.box(layer, x0, min(a, b), x1, max(a, b))

    def hvia(cut, x0, x1, r, r0, r1):
        a, b = Y(r, r0), Y(r, r1)
        return d.via(cut, x0, min(a, b), x1, max(a, b))

    risers = {}  # (channel, net, half) -> list of x centres

    def riser(r, term, net, xc, rel):
        """Metal3 from height rel of row r into the channel of the terminal's side, down/up to the net's bus."""
        c = channel_of(r, term)
        key = (c, net, "below" if c == r + 1 else "above")
        if key not in bus_y:
            key = (c, net, "mid")
        yb = bus_y[key]
        ya = Y(r, rel)
        d.box("Metal3", xc - PAD / 2, min(ya, yb), xc + PAD / 2, max(ya, yb))
        near = [xe for xe in risers.get(key, []) if abs(xe - xc) < PAD + 0.25]
        if near:
            # a riser of the same net from the channel's other side lands next to this one: joined in Metal3 over
            # the bus, one Via3 array between them (two would sit closer than V3.b)
            xe = near[0]
            d.box("Metal3", min(xc, xe) - PAD / 2, yb - bw(net) / 2, max(xc, xe) + PAD / 2, yb + bw(net) / 2)
        else:
            d.via("Via3", xc - PAD / 2, yb - bw(net) / 2, xc + PAD / 2, yb + bw(net) / 2)
        risers.setdefault(key, []).append(xc)

    # ---- rows ---------------------------------------------------------------------------------------------------
    for r, row in enumerate(placed):
        kind, side, _ = ROWS[r]
        H = heights[r]
        flip = side == "down"
        for it in row:
            x = it["x"]
            if it["cell"] is None:  # a tie: ntap1 in PMOS rows (its island's net), ptap1 in NMOS rows
                lo = min(Y(r, 0), Y(r, H))
                if kind == "pmos":
                    d.ntap(x, lo, x + 1.0, lo + H)
                else:
                    d.ptap(x, lo, x + 1.0, lo + H)
                xc = x + 0.5
                hvia("Via1", xc - PAD / 2, xc + PAD / 2, r, 0.20, 0.20 + PAD_H)
                hvia("Via2", xc - PAD / 2, xc + PAD / 2, r, 0.20, 0.20 + PAD_H)
                riser(r, "tap", it["nets"]["tap"], xc, 0.20 + PAD_H / 2)
                continue
            if "res" in it:
                # R_x: the body along y from the source/drain side; each contact head climbs (Via1, Via2) to a
                # riser, the head on the gate side to the gate channel, the other to the source/drain channel
                cell, h = it["cell"], it["h"]
                ox, oy = it["res"]
                d.place(cell, x - ox, min(Y(r, 0), Y(r, h)) - oy)
                xc = x + it["w"] / 2
                for term, (r0, r1) in (("s", (0.0, PAD_H)), ("g", (h - PAD_H, h))):
                    hvia("Via1", xc - 0.23, xc + 0.23, r, r0, r1)
                    hvia("Via2", xc - 0.23, xc + 0.23, r, r0, r1)
                    riser(r, term, it["nets"][term], xc, (r0 + r1) / 2)
                continue
            cell, h = it["cell"], it["h"]
            lo = Y(r, 0) if not flip else Y(r, h)
            d.place(cell, x, min(Y(r, 0), Y(r, h)), flip=flip)
            # gate strap
            gates = d.shapes_of(cell, "GatPoly")
            g0, g1 = x + gates[0].left, x + gates[-1].right
            cx = [x + g.center().x for g in gates]
            s0, s1 = min(g0, cx[0] - 0.15), max(g1, cx[-1] + 0.15)
            for g in gates:
                hbox("GatPoly", x + g.left, x + g.right, r, h - 0.05, H + BAR[0])
            for c in cx:
                hbox("Cont", c - 0.08, c + 0.08, r, H + 0.52, H + 0.68)
            hbox("GatPoly", s0, s1, r, H + BAR[0], H + BAR[1])
            # the PCell draws some strips twice: one x each
            strips = sorted({round(x + s.center().x, 4) for s in d.shapes_of(cell, "Metal1") if s.height() > 0.6 * h})
            if len(strips) != int(cell.pcell_parameters_by_name()["ng"]) + 1:
                raise ValueError(f"{cell.name}: {len(strips)} source/drain strips")
            dummy_dev = "all" in it["nets"]
            m0, m1 = s0, s1
            if dummy_dev:
                m0, m1 = min(s0, strips[0] - STRIP_W / 2), max(s1, strips[-1] + STRIP_W / 2)
            hbox("Metal1", m0, m1, r, H + M1BAR[0], H + M1BAR[1])
            for xc in strips:
                hbox("Metal1", xc - STRIP_W / 2, xc + STRIP_W / 2, r, 0.0, (H + M1BAR[0] + 0.05) if dummy_dev else h)
            if dummy_dev:
                # all strips reach the strap: one riser from the middle strip to the source/drain side's channel
                xc = strips[len(strips) // 2]
                hvia("Via1", xc - PAD / 2, xc + PAD / 2, r, 0.05, 0.05 + PAD_H)
                hvia("Via2", xc - PAD / 2, xc + PAD / 2, r, 0.05, 0.05 + PAD_H)
                riser(r, "all", it["nets"]["all"], xc, 0.05 + PAD_H / 2)
                continue
            # gate riser from the strap's Metal1, at the strap's middle
            gx = (s0 + s1) / 2
            hvia("Via1", gx - PAD / 2, gx + PAD / 2, r, H + M1BAR[0], H + M1BAR[1])
            hvia("Via2", gx - PAD / 2, gx + PAD / 2, r, H + M1BAR[0], H + M1BAR[1])
            hbox("Metal2", gx - PAD_H / 2, gx + PAD_H / 2, r, H + M1BAR[0], H + M1BAR[1])  # area (M2.d)
            riser(r, "g", it["nets"]["g"], gx, H + (M1BAR[0] + M1BAR[1]) / 2)
            # source (even strips) and drain (odd strips): a Metal2 track per net over the active
            nets = {"s": strips[0::2], "d": strips[1::2]}
            multi = any(len(v) > 1 for v in nets.values())
            t = min(0.60, (h - 0.10 - 0.25) / 2)
            if multi and t < PAD or h < 0.05 + PAD_H:
                raise ValueError(f"{it['name']}: active {h} um too short for its Metal2 tracks")
            bands = {"s": (0.05, 0.05 + max(t, PAD_H)), "d": (h - 0.05 - max(t, PAD), h - 0.05) if multi else (0.05, 0.05 + PAD_H)}
            for term, xs_ in nets.items():
                b0, b1 = bands[term]
                for xc in xs_:
                    hvia("Via1", xc - STRIP_W / 2 - 0.01, xc + STRIP_W / 2 + 0.01, r, b0, b1)
                if len(xs_) > 1:
                    hbox("Metal2", xs_[0] - PAD / 2, xs_[-1] + PAD / 2, r, b0, b1)
                xc = xs_[len(xs_) // 2]
                hvia("Via2", xc - PAD / 2, xc + PAD / 2, r, b0, b1)
                riser(r, term, it["nets"][term], xc, (b0 + b1) / 2)
        # wells: one island per run of items on one bulk net
        if kind == "pmos":
            runs = []
            for it in row:
                if runs and runs[-1][0] == it["well"]:
                    runs[-1][2] = it["x"] + it["w"]
                else:
                    runs.append([it["well"], it["x"], it["x"] + it["w"]])
            for net, x0, x1 in runs:
                hbox("NWell", x0 - WELL_ENC, x1 + WELL_ENC, r, -WELL_ENC, H + WELL_ENC)

    # ---- substrate ties along the channels: a ptap1 strip under each vss bus between NMOS rows, tied up to the bus
    # at the vss risers that land on it (the long capacitors and sinks then have a tie within ~7 um of every part)
    for c in range(1, n_rows):
        keys = [k for k in bus_y if k[0] == c and k[1] == "vss"]
        if not keys or ROWS[c - 1][0] != "nmos" or ROWS[c][0] != "nmos":
            continue
        key = keys[0]
        yb = bus_y[key]
        items = placed[c - 1] + placed[c]
        x0, x1 = min(it["x"] for it in items), max(it["x"] + it["w"] for it in items)
        d.ptap(x0, yb - TIE_H / 2, x1, yb + TIE_H / 2)
        last = None
        for xc in sorted(risers[key]):
            if last is not None and xc - last < PAD + 0.3:
                continue
            d.via("Via1", xc - PAD / 2, yb - PAD_H / 2, xc + PAD / 2, yb + PAD_H / 2)
            d.via("Via2", xc - PAD / 2, yb - PAD_H / 2, xc + PAD / 2, yb + PAD_H / 2)
            last = xc

    # ---- buses and columns ----------------------------------------------------------------------------------------
    width = max(it["x"] + it["w"] for row in placed for it in row)
    buses_of = {}
    for key, xs_ in risers.items():
        buses_of.setdefault(key[1], []).append(key)
    # a net with more than one bus is joined by a Metal5 column over the rows, at the free place nearest the mean x of
    # its risers (the nets with the fewest risers first: the x nodes get short columns beside their devices); vss
    # alone by a Metal3 column at the left side, the outermost, down to the ring
    over_x = {}
    over = [n for n, keys in buses_of.items() if len(keys) > 1 and n != "vss"]
    for n in sorted(over, key=lambda n: (sum(len(risers[k]) for k in buses_of[n]), n)):
        xs_ = [xc for k in buses_of[n] for xc in risers[k]]
        want = snap5(sum(xs_) / len(xs_))
        for step in range(400):
            xc = want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
            if all(abs(xc - xo) >= (cw(n) + cw(o)) / 2 + COL_SPACE for o, xo in over_x.items()):
                break
        else:
            raise ValueError(f"no place for the Metal5 column of {n}")
        over_x[n] = xc
    col_x = {"vss": -COL_GAP - cw("vss") / 2}
    label_at = {}
    col_span = {}
    for key, xs_ in sorted(risers.items()):
        net = key[1]
        yb = bus_y[key]
        x0, x1 = min(xs_) - PAD / 2, max(xs_) + PAD / 2
        if net in over_x:
            xc = over_x[net]
            x0, x1 = min(x0, xc - cw(net) / 2), max(x1, xc + cw(net) / 2)
            d.via("Via4", xc - cw(net) / 2, yb - bw(net) / 2, xc + cw(net) / 2, yb + bw(net) / 2)
            col_span.setdefault(net, []).extend([yb - bw(net) / 2, yb + bw(net) / 2])
        elif net in col_x:
            xc = col_x[net]
            x0, x1 = min(x0, xc - cw(net) / 2), max(x1, xc + cw(net) / 2)
            d.via("Via3", xc - cw(net) / 2, yb - bw(net) / 2, xc + cw(net) / 2, yb + bw(net) / 2)
            col_span.setdefault(net, []).extend([yb - bw(net) / 2, yb + bw(net) / 2])
        d.box("Metal4", x0, yb - bw(net) / 2, x1, yb + bw(net) / 2)
        label_at.setdefault(net, (x0, yb - bw(net) / 2, x1, yb + bw(net) / 2))

    ring_x0 = col_x["vss"] - cw("vss") / 2 - RING_GAP - RING_W
    ring_x1 = width + RING_GAP + RING_W
    ring_y0 = ch_y[0][0] - RING_W
    ring_y1 = ch_y[-1][1] + RING_W
    d.ring(ring_x0, ring_y0, ring_x1, ring_y1, RING_W, gap=0.5)
    # vss column down to the ring's lower side
    xv = col_x["vss"]
    d.via("Via1", xv - cw("vss") / 2, ring_y0 + 0.1, xv + cw("vss") / 2, ring_y0 + RING_W - 0.1)
    d.via("Via2", xv - cw("vss") / 2, ring_y0 + 0.1, xv + cw("vss") / 2, ring_y0 + RING_W - 0.1)
    col_span["vss"].extend([ring_y0 + 0.1, ring_y0 + RING_W - 0.1])
    for net, ys in col_span.items():
        if net in over_x:
            d.box("Metal5", over_x[net] - cw(net) / 2, min(ys), over_x[net] + cw(net) / 2, max(ys))
        else:
            d.box("Metal3", col_x[net] - cw(net) / 2, min(ys), col_x[net] + cw(net) / 2, max(ys))

    for net in PORTS:
        if net not in label_at:
            raise ValueError(f"port {net} has no bus")
        d.label("Metal4", net, *label_at[net])

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.write(OUT)
    w, h = ring_x1 - ring_x0, ring_y1 - ring_y0
    print(f"pga_fvs: {w:.2f} x {h:.2f} um = {w * h:.0f} um^2; {len(DEVICES)} devices; wrote {OUT}")


main()
