import klayout.db as db

# LAYERS (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),  # body of a precision poly resistor
    "npc": (95, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "subcut": (81, 53),  # keeps a second ground off the substrate
    "boundary": (235, 4),
}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

PINS = {
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# RULES (um)
GRID = 0.005
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    # upper metal: cut layer, size, space, enclosure below, enclosure above
    "met1": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met2": ("via", 0.15, 0.17, 0.085, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met4": ("via3", 0.20, 0.20, 0.09, 0.065),
}

LICON = 0.17
LICON_SPACE = 0.17
DIFF_LICON = 0.06  # diffusion and tap around a contact
POLY_LICON = 0.08
IMPLANT_DIFF = 0.125
NWELL_DIFF = 0.20
GATE_EXTENSION = 0.13
CONTACT_GATE = 0.08  # contact to gate edge; the strip between fingers is 0.33 wide
BAR_GAP = 0.16  # diffusion to the gate bar, which puts its contacts 0.235 from P+ diffusion

MIM_METAL3 = 0.20  # bottom plate around capm
MIM_METAL4 = 0.195  # top plate inside capm
MIM_VIA = 0.30  # via3 array inside capm
MIM_SPACE = 1.34  # capm to unrelated metal3

RES_WIDTH = 0.35
RES_HEAD = 2.08  # poly beyond the body at each end
RES_CONTACT = (0.19, 2.0)
RES_PITCH = 1.0  # parallel resistors whose implants merge


def snap(value):
    return round(value / GRID) * GRID


class Box:
    """A rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


class Canvas:
    """One top cell drawn in um on the kit's layers."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.name = name

    def _index(self, spec):
        return self.layout.layer(*spec)

    def rect(self, layer, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {layer} rectangle at {left}, {bottom}")
        self.cell.shapes(self._index(LAYERS[layer])).insert(db.DBox(left, bottom, right, top))
        return Box(left, bottom, right, top)

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, metal, text, box):
        """Port label and pin shape on metal."""
        x, y = box.center
        self.cell.shapes(self._index(LABELS[metal])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))
        self.cell.shapes(self._index(PINS[metal])).insert(
            db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))

    def bbox(self):
        box = self.cell.dbbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def boundary(self, margin=0.5):
        outline = self.bbox().grown(margin)
        self.box("boundary", outline)
        return outline

    def write(self, path):
        """Write the GDS, refusing a layout with an implant fault (implant_faults)."""
        faults = implant_faults(self.layout, self.cell)
        if faults:
            raise SystemExit(f"{self.name}: implant faults, not written: {faults}")
        self.layout.write(path)


# IMPLANT AROUND DIFFUSION AND TAP
# The kit's KLayout deck has no rule for the implant around diffusion or tap (psd.5a, psd.5b, nsd.5a, nsd.5b
# of the kit's periphery rules), and Magic's rules in signoff's DRC did not report a tap with 0.12 um of psdm,
# so the drawing scripts check it themselves.

def implant_faults(layout, cell):
    """Faults of diffusion and tap against their implants, each (rule, x, y) in um.

    'bare': a diffusion or tap with no psdm or nsdm over part of it; 'partly psdm' or 'partly nsdm': one that an
    implant covers only in part; 'psdm 0.125' or 'nsdm 0.125': one inside its implant by less than 0.125 um,
    placed at the middle of the edge pair. Butted junctions are not drawn here, so no edge is exempt.
    """
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    def middle(box):
        box = box.to_dtype(layout.dbu)
        return round(box.center().x, 4), round(box.center().y, 4)

    margin = round(IMPLANT_DIFF / layout.dbu)
    implants = {name: region(name) for name in ("psdm", "nsdm")}
    faults = []
    for active in ("diff", "tap"):
        shapes = region(active)
        for polygon in (shapes - (implants["psdm"] + implants["nsdm"])).each():
            faults.append(("bare",) + middle(polygon.bbox()))
        for name, implant in implants.items():
            inside = shapes.interacting(implant)
            for polygon in (inside - implant).each():
                faults.append((f"partly {name}",) + middle(polygon.bbox()))
            for pair in inside.enclosed_check(implant, margin).each():
                faults.append((f"{name} {IMPLANT_DIFF}",) + middle(pair.bbox()))
    return sorted(faults)


# CONTACTS AND VIAS

def cut_array(canvas, layer, box, size, space, margin):
    """Fill box, less margin (one figure, or x and y), with square cuts; at least one."""
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    inner = box.grown(-margin_x, -margin_y)
    count_x = max(1, int((inner.width + space) // (size + space) + 1e-9))
    count_y = max(1, int((inner.height + space) // (size + space) + 1e-9))
    if inner.width < size - 1e-9 or inner.height < size - 1e-9:
        raise ValueError(f"{layer} does not fit in {box}")
    span_x = count_x * size + (count_x - 1) * space
    span_y = count_y * size + (count_y - 1) * space
    left = snap(inner.center[0] - span_x / 2)
    bottom = snap(inner.center[1] - span_y / 2)
    for column in range(count_x):
        for row in range(count_y):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            canvas.rect(layer, x, y, x + size, y + size)
    return count_x * count_y


def stack(canvas, box, bottom, top):
    """Metal on every level from bottom to top over box, with cuts between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        canvas.box(metal, box)
    for upper in levels[1:]:
        layer, size, space, below, above = CUTS[upper]
        cut_array(canvas, layer, box, size, space, max(below, above))
    return box


# TAP

def tap(canvas, box, kind="p", top="met1"):
    """Substrate (p) or well (n) tap with contacts up to top."""
    drawn = canvas.box("tap", box)
    # The implant grows from the tap as drawn on the grid, so that rounding never takes it under 0.125
    canvas.box("psdm" if kind == "p" else "nsdm", drawn.grown(IMPLANT_DIFF))
    cut_array(canvas, "licon", box, LICON, LICON_SPACE, 0.12)
    stack(canvas, box, "li", top)
    return box


# MOSFET

class Mosfet:
    """Terminals of a drawn multi-finger transistor."""

    def __init__(self, strips, gate, diffusion):
        self.strips = strips  # met1 strips, left to right, source first
        self.gate = gate  # li bar joining the gates
        self.diffusion = diffusion

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def mosfet(canvas, kind, x, y, w, l, nf, gate_side="top"):
    """nfet_01v8 or pfet_01v8 with nf fingers of w/nf each; (x, y) is the lower left of the diffusion.

    Source and drain strips alternate from the left, source first. The gates are joined by a poly bar
    on gate_side with a li bar over it.
    """
    finger = w / nf
    strip = 2 * CONTACT_GATE + LICON
    pitch = l + strip
    end = LICON / 2 + DIFF_LICON
    width = 2 * end + nf * pitch
    diffusion = canvas.rect("diff", x, y, x + width, y + finger)
    implant = "nsdm" if kind == "nfet" else "psdm"

    centers = [x + end + index * pitch for index in range(nf + 1)]
    strips = []
    for center in centers:
        contact_box = Box(center - LICON / 2, y, center + LICON / 2, y + finger)
        cut_array(canvas, "licon", contact_box, LICON, LICON_SPACE, (0.0, 0.08))
        canvas.box("li", contact_box)
        cut_array(canvas, "mcon", contact_box, 0.17, 0.19, (0.0, 0.06))
        strips.append(canvas.rect("met1", center - 0.115, y, center + 0.115, y + finger))

    # GATES AND BAR
    bar_height = LICON + 2 * POLY_LICON
    if gate_side == "top":
        bar_bottom = y + finger + BAR_GAP
    else:
        bar_bottom = y - BAR_GAP - bar_height
    bar_top = bar_bottom + bar_height
    for index in range(nf):
        gate_left = centers[index] + LICON / 2 + CONTACT_GATE
        if gate_side == "top":
            canvas.rect("poly", gate_left, y - GATE_EXTENSION, gate_left + l, bar_top)
        else:
            canvas.rect("poly", gate_left, bar_bottom, gate_left + l, y + finger + GATE_EXTENSION)
    first_gate = centers[0] + LICON / 2 + CONTACT_GATE
    last_gate = centers[-2] + LICON / 2 + CONTACT_GATE + l
    bar_left = min(first_gate, centers[0] - 0.165)
    bar_right = max(last_gate, centers[0] + 0.165)
    bar = Box(bar_left, bar_bottom, bar_right, bar_top)
    drawn_bar = canvas.box("poly", bar)
    canvas.box("npc", bar.grown(0.02))  # 0.1 around the contacts
    cut_array(canvas, "licon", bar, LICON, LICON_SPACE, (0.1, POLY_LICON))
    gate = canvas.rect("li", bar.left, bar.bottom + POLY_LICON, bar.right, bar.top - POLY_LICON)

    # IMPLANT AND WELL
    # grown from the diffusion and the bar as drawn on the grid
    covered = Box(diffusion.left, min(diffusion.bottom, drawn_bar.bottom), diffusion.right,
                  max(diffusion.top, drawn_bar.top))
    canvas.box(implant, covered.grown(IMPLANT_DIFF))
    if kind == "pfet":
        canvas.box("nwell", diffusion.grown(NWELL_DIFF))
    return Mosfet(strips, gate, diffusion)


# MIM CAPACITOR

class Mim:
    def __init__(self, capm, bottom, top):
        self.capm = capm  # the device's w and l
        self.bottom = bottom  # met3 plate
        self.top = top  # met4 over the via3 array


def mim(canvas, x, y, w, l):
    """cap_mim_m3_1 of w by l with its lower left capm corner at (x, y)."""
    capm = canvas.rect("capm", x, y, x + w, y + l)
    bottom = canvas.box("met3", capm.grown(MIM_METAL3))
    top = canvas.box("met4", capm.grown(-MIM_METAL4))
    cut_array(canvas, "via3", capm, 0.2, 0.2, MIM_VIA)
    return Mim(capm, bottom, top)


# PRECISION RESISTOR

class Resistor:
    def __init__(self, ends, body):
        self.ends = ends  # met1 over each head's contact, first at the lower end
        self.body = body


def res_high_po_0p35(canvas, x, y, length, vertical=True):
    """res_high_po_0p35 of body length l; (x, y) is the centre of the body's lower end.

    Magic reports the length of the polyres marker as l, with the contacts starting right at its ends.
    """
    body_length = snap(length)

    def place(along, across_left, along2, across_right):
        # along the resistor, then across it
        if vertical:
            return Box(x + across_left, y + along, x + across_right, y + along2)
        return Box(x + along, y + across_left, x + along2, y + across_right)

    def draw(layer, along, across_left, along2, across_right):
        return canvas.box(layer, place(along, across_left, along2, across_right))

    half = RES_WIDTH / 2
    body = draw("polyres", 0, -half, body_length, half)
    draw("poly", -RES_HEAD, -half, body_length + RES_HEAD, half)
    draw("rpm", -RES_HEAD - 0.2, -half - 0.46, body_length + RES_HEAD + 0.2, half + 0.46)
    draw("psdm", -RES_HEAD - 0.11, -half - 0.11, body_length + RES_HEAD + 0.11, half + 0.11)
    draw("npc", -RES_HEAD - 0.095, -half - 0.095, body_length + RES_HEAD + 0.095, half + 0.095)

    contact_w, contact_l = RES_CONTACT
    ends = []
    for start, sign in ((0.0, -1), (body_length, 1)):
        inner, outer = sorted((start, start + sign * contact_l))
        draw("licon", inner, -contact_w / 2, outer, contact_w / 2)
        head_inner, head_outer = sorted((start - sign * 0.08, start + sign * RES_HEAD))
        draw("li", head_inner, -half, head_outer, half)
        metal_inner, metal_outer = sorted((start - sign * 0.055, start + sign * 2.05))
        metal = draw("met1", metal_inner, -0.125, metal_outer, 0.125)
        cut_array(canvas, "mcon", place(metal_inner + 0.06, -0.085, metal_outer - 0.06, 0.085), 0.17, 0.19, 0.0)
        ends.append(metal)
    return Resistor(ends, body)

