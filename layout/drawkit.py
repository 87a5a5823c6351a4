"""Small drawing helpers shared by the drawn blocks of the pga (layout/pga_quad.py, layout/pga_fvs.py).

Run inside KLayout (klayout -zz -r layout/NAME.py) with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout, so
that the kit's PCell library SG13_dev is registered. Devices come from the kit's PCells, one at a time, with
their parameters as strings ('20u'); the script itself draws only straight rectangles of metal, vias, poly
straps and labels. Coordinates are in um, snapped to the kit's 5 nm grid.

Rule figures used below are the kit's (sg13g2_tech.json and the layout rules): Cont 0.16 square, 0.18 apart,
GatPoly enclosure 0.07; Via1..Via2 0.19 square, 0.22 apart, metal enclosure 0.05 on every side here (the
rules ask 0.01/0.005 and an end-cap of 0.05 on two opposite sides).
"""
import math

import pya

GRID = 0.005

# (layer, datatype) of the kit's GDS map
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    # used by pga_fvs only: its wells, the fourth metal of its buses and the MIM's plates above them
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# cut: (size, space, space in arrays of more than 3 x 3 (V1.b1, V2.b1), enclosure by the layers below and above,
# layers below and above)
CUTS = {
    "Cont": (0.16, 0.18, 0.20, 0.07, "GatPoly", "Metal1"),
    "Via1": (0.19, 0.22, 0.29, 0.05, "Metal1", "Metal2"),
    "Via2": (0.19, 0.22, 0.29, 0.05, "Metal2", "Metal3"),
    "Via3": (0.19, 0.22, 0.29, 0.05, "Metal3", "Metal4"),
    "Via4": (0.19, 0.22, 0.29, 0.05, "Metal4", "Metal5"),
}


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """One top cell in a fresh layout; the kit's PCells are placed as instances of their variants."""

    def __init__(self, top_name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top_name)
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.index.update({("pin", name): self.layout.layer(*ld) for name, ld in PIN.items()})
        self.index.update({("text", name): self.layout.layer(*ld) for name, ld in TEXT.items()})
        self.variants = {}

    # ---- shapes -------------------------------------------------------------------------------------------
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty {layer} box {x0},{y0} {x1},{y1}")
        self.top.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def cuts(self, cut, x0, y0, x1, y1, most=None):
        """An array of cuts centred in the rectangle where both metals overlap, each enclosed by `enc` on every side
        (the rectangle itself is drawn in both layers). Returns the number of cuts; at least one or it raises."""
        size, space, wide, enc, below, above = CUTS[cut]
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        fit = lambda length, gap: int(math.floor((length - 2 * enc + gap) / (size + gap) + 1e-9))  # noqa: E731
        nx, ny = fit(x1 - x0, space), fit(y1 - y0, space)
        if most:
            nx, ny = min(nx, most[0]), min(ny, most[1])
        if nx > 3 and ny > 3:  # a large array keeps the wider space
            space = wide
            nx, ny = fit(x1 - x0, space), fit(y1 - y0, space)
            if most:
                nx, ny = min(nx, most[0]), min(ny, most[1])
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {cut} in {x0},{y0} {x1},{y1}")
        pitch = size + space
        cx0 = snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
        cy0 = snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(cut, cx0 + i * pitch, cy0 + j * pitch, cx0 + i * pitch + size, cy0 + j * pitch + size)
        return nx * ny

    def via(self, cut, x0, y0, x1, y1, most=None):
        """Both metals over the rectangle and the cuts between them."""
        below, above = CUTS[cut][-2:]
        self.box(below, x0, y0, x1, y1)
        self.box(above, x0, y0, x1, y1)
        return self.cuts(cut, x0, y0, x1, y1, most)

    def label(self, metal, text, x0, y0, x1, y1):
        """A port: pin shape and text on the metal (the metal itself must be there already)."""
        self.top.shapes(self.index[("pin", metal)]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
        self.top.shapes(self.index[("text", metal)]).insert(pya.DText(text, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))

    # ---- the kit's PCells ---------------------------------------------------------------------------------
    def variant(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"the kit's PCell library gave no {name} {params}: is KLAYOUT_PATH set?")
            self.variants[key] = cell
        return self.variants[key]

    def shapes_of(self, cell, layer):
        """Boxes (um) of one layer in a PCell variant, in its own coordinates, sorted by x."""
        found = []
        it = cell.begin_shapes_rec(self.index[layer])
        while not it.at_end():
            if not it.shape().is_text():
                found.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def place(self, cell, x, y, flip=False):
        """Place a variant with its origin at (x, y); flip mirrors it about the horizontal line through y + its
        active height / 2 (the caller passes y of the active's lower edge either way)."""
        if flip:
            h = self.active_of(cell).height()
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x), snap(y + h)))
        else:
            trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def active_of(self, cell):
        boxes = self.shapes_of(cell, "Activ")
        return max(boxes, key=lambda b: b.area())

    def ptap(self, x0, y0, x1, y1):
        """A substrate tie from the kit's ptap1 PCell filling the rectangle (w along x, l along y)."""
        cell = self.variant("ptap1", {"w": f"{snap(x1 - x0):.3f}u", "l": f"{snap(y1 - y0):.3f}u"})
        self.place(cell, x0, y0)
        return cell

    def ntap(self, x0, y0, x1, y1):
        """An n-well tie from the kit's ntap1 PCell filling the rectangle (w along x, l along y); 1 um wide or more
        for the deck's NBL rule."""
        cell = self.variant("ntap1", {"w": f"{snap(x1 - x0):.3f}u", "l": f"{snap(y1 - y0):.3f}u"})
        self.place(cell, x0, y0)
        return cell

    def ring(self, x0, y0, x1, y1, width, gap=0.0):
        """A substrate-tie ring of four ptap1 pieces whose Activ abuts at the corners, with one Metal1 band over it.
        gap > 0 leaves that much between the side pieces and the top and bottom ones (their contacts then keep the
        kit's Cnt.b space whatever the lengths); the Metal1 band stays whole."""
        self.ptap(x0, y0, x1, y0 + width)
        self.ptap(x0, y1 - width, x1, y1)
        self.ptap(x0, y0 + width + gap, x0 + width, y1 - width - gap)
        self.ptap(x1 - width, y0 + width + gap, x1, y1 - width - gap)
        for b in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                  (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
            self.box("Metal1", *b)

    def write(self, path):
        self.layout.write(path)
