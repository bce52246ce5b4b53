# SKY130 device drawing

import dataclasses

import klayout.db as db

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "cap2m": (97, 44),
    "boundary": (235, 4),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
LABEL_DATATYPE, PIN_DATATYPE = 5, 16

# Cut between two metals: size, space, lower and upper enclosure as (all sides, one direction)
CUTS = {
    "mcon": ("li", "met1", 170, 190, (0, 0), (30, 60)),
    "via1": ("met1", "met2", 150, 170, (55, 85), (55, 85)),
    "via2": ("met2", "met3", 200, 200, (40, 85), (65, 65)),
    "via3": ("met3", "met4", 200, 200, (60, 90), (65, 65)),
    "via4": ("met4", "met5", 800, 800, (190, 190), (310, 310)),
}
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300, "met5": 1600}
MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000, "met5": 4000000}

# Transistor rules, nm
CONTACT = 170
CONTACT_SPACE = 170
SD_WIDTH = 290              # contact plus 60 to the gate on each side
GATE_EXTENSION = 130        # poly.8
IMPLANT_ENCLOSURE = 125     # nsd.5a, psd.5a
WELL_ENCLOSURE = 180        # difftap.8, difftap.10
STRIP_WIDTH = 260           # metal 1 on a source or drain, wide enough for via1
# Gate bar offsets from the diffusion edge: poly, licon, li, metal 1, npc. The licon keeps 0.235 from
# p diffusion (licon.9 with psd.5a), which the nfet uses too so that both draw alike.
BAR_POLY = (185, 455)
BAR_LICON = (235, 405)
BAR_LI = (215, 425)
BAR_MET1 = (205, 435)
BAR_NPC = (135, 505)

# Poly resistor rules, nm
RES_HEAD = 2080             # 0.08 of poly beyond a 2.0 um contact slot
RES_SLOT = (190, 2000)
RES_RPM, RES_PSDM, RES_NPC = 200, 110, 95
RPM_MIN_WIDTH = 1270

# MIM rules, nm
MIM_BOTTOM = {1: 200, 2: 400}       # bottom plate beyond the cap layer
MIM_TOP = {1: 200, 2: 80}           # top plate inside the cap layer
MIM_CUT_INSET = {1: 265, 2: 390}    # cut array inside the cap layer
MIM_JOIN_GAP = 1400                 # cap2m to unrelated metal 4 (Magic's cap2m.11, 1.34)
MIM_JOIN_WIDTH = 1600               # metal 5 minimum width


def nm(value):
    return int(round(value * 1000))


def um(box):
    return db.DBox(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def _ibox(box):
    if isinstance(box, db.Box):
        return box
    return db.Box(nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))


def _snap(value, grid=5):
    return value // grid * grid


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


def _draw(cell, name, box):
    cell.shapes(layer(cell, name)).insert(box)
    return box


def rect(cell, name, x0, y0, x1, y1):
    """Draw a rectangle in um and return it as a DBox."""
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    return um(_draw(cell, name, box))


def label(cell, name, text, box):
    """Label a net on a metal: a text at the box centre and a pin shape over the box."""
    number, _ = LAYERS[name]
    box = _ibox(box)
    layout = cell.layout()
    cell.shapes(layout.layer(number, PIN_DATATYPE)).insert(box)
    cell.shapes(layout.layer(number, LABEL_DATATYPE)).insert(db.Text(text, db.Trans(box.center())))
    return um(box)


def _positions(start, length, size, space, inset):
    """Cut positions along a span, centred, on the 5 nm grid."""
    usable = length - 2 * inset
    if usable < size:
        return []
    count = (usable + space) // (size + space)
    extra = usable - count * size - (count - 1) * space
    first = start + inset + _snap(extra // 2)
    return [first + index * (size + space) for index in range(count)]


def _cuts(cell, name, box, size, space, inset_x, inset_y):
    xs = _positions(box.left, box.width(), size, space, inset_x)
    ys = _positions(box.bottom, box.height(), size, space, inset_y)
    shapes = cell.shapes(layer(cell, name))
    for x in xs:
        for y in ys:
            shapes.insert(db.Box(x, y, x + size, y + size))
    return len(xs) * len(ys)


def _grow_to(box, width, height):
    """Widen a box about its centre to at least width by height, on the 5 nm grid."""
    left, right, bottom, top = box.left, box.right, box.bottom, box.top
    if right - left < width:
        left = _snap(box.center().x - width // 2)
        right = left + width
    if top - bottom < height:
        bottom = _snap(box.center().y - height // 2)
        top = bottom + height
    return db.Box(left, bottom, right, top)


def _cut_pad(box, size, enclosure):
    """The metal pad and the insets for one cut level in a box."""
    least, directed = enclosure
    pad = _grow_to(box, size + 2 * least, size + 2 * least)
    inset_x = directed if pad.width() >= size + 2 * directed else least
    inset_y = directed if pad.height() >= size + 2 * directed else least
    if inset_x == least and inset_y == least and directed > least:
        if pad.width() >= pad.height():
            pad = _grow_to(pad, size + 2 * directed, 0)
            inset_x = directed
        else:
            pad = _grow_to(pad, 0, size + 2 * directed)
            inset_y = directed
    return pad, inset_x, inset_y


def _min_metal(name, box):
    side = MIN_WIDTH[name]
    box = _grow_to(box, side, side)
    if box.area() < MIN_AREA[name]:
        longer = -(-MIN_AREA[name] // min(box.width(), box.height()))
        longer = -(-longer // 5) * 5
        box = _grow_to(box, longer, 0) if box.width() >= box.height() else _grow_to(box, 0, longer)
    return box


def via(cell, box, bottom, top):
    """Stack cuts from metal bottom to metal top over a box in um, with metal pads at every level.

    Each pad is the box, grown where a cut or a metal needs more. Returns the top pad in um.
    """
    box = _ibox(box)
    first, last = METALS.index(bottom), METALS.index(top)
    if first >= last:
        raise ValueError(f"via from {bottom} to {top}")
    pads = {name: box for name in METALS[first:last + 1]}
    for name, (lower, upper, size, space, below, above) in CUTS.items():
        if METALS.index(lower) < first or METALS.index(upper) > last:
            continue
        enclosure = (max(below[0], above[0]), max(below[1], above[1]))
        pad, inset_x, inset_y = _cut_pad(box, size, enclosure)
        if not _cuts(cell, name, pad, size, space, inset_x, inset_y):
            raise ValueError(f"no {name} fits in {um(box)}")
        for metal in (lower, upper):
            pads[metal] = pads[metal] + pad
    for name, pad in pads.items():
        pads[name] = _draw(cell, name, _min_metal(name, pad))
    return um(pads[top])


def wire(cell, name, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire of a width, centred on the line from (x0, y0) to (x1, y1)."""
    half = width / 2
    if y0 == y1:
        return rect(cell, name, min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    if x0 == x1:
        return rect(cell, name, x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    raise ValueError("a wire must be horizontal or vertical")


# Transistors

@dataclasses.dataclass
class Mos:
    cell: db.Cell
    model: str
    w: float
    l: float
    nf: int
    diff: db.DBox
    source: list
    drain: list
    gate: list
    well: db.DBox
    bbox: db.DBox
    gate_sides: tuple
    straps: list = dataclasses.field(default_factory=list)

    @property
    def total_width(self):
        return self.w * self.nf

    def junctions(self):
        """ad, as, pd and ps in um and um2, summed over strips as Magic extracts them."""
        area = SD_WIDTH / 1000 * self.w
        perimeter = 2 * (SD_WIDTH / 1000 + self.w)
        drains, sources = len(self.drain), len(self.source)
        return {"ad": round(drains * area, 4), "as": round(sources * area, 4),
                "pd": round(drains * perimeter, 4), "ps": round(sources * perimeter, 4)}

    def spice(self, name, drain, gate, source, body):
        """One SPICE line for the schematic."""
        sizes = " ".join(f"{key}={value:g}" for key, value in self.junctions().items())
        return (f"{name} {drain} {gate} {source} {body} {self.model} "
                f"w={self.total_width:g} l={self.l:g} nf={self.nf} {sizes}")

    def strap(self, terminal, name, y0, y1):
        """Join the "source", "drain" or "both" strips with a bus on a metal across y0 to y1 (um).

        On met1 the bus must lie beyond the diffusion on a side without a gate bar, and the strips are
        extended to it. On a higher metal the bus crosses the strips, which get via stacks, and it must
        be at least 0.32 um tall (0.37 on met3 and up). "both" ties source and drain together, as in a
        MOS varactor. A pair of crossing buses that would short is refused, so with gate bars at both
        ends and nf above 1 a finger must be tall enough for both buses side by side.
        """
        strips = {"source": self.source, "drain": self.drain,
                  "both": sorted(self.source + self.drain, key=lambda box: box.left)}[terminal]
        y0, y1 = min(y0, y1), max(y0, y1)
        bus = db.DBox(strips[0].left, y0, strips[-1].right, y1)
        # A bus that spans the other terminal's strips must not meet that terminal's via pads or bus.
        levels = set(METALS[2:METALS.index(name) + 1])
        others = {"source": self.drain, "drain": self.source, "both": []}[terminal]
        crosses = any(bus.left < strip.left < bus.right for strip in others)
        for other, other_metal, other_levels, other_crosses, low, high in self.straps:
            near = low < y1 + 0.14 and high > y0 - 0.14
            clash = (crosses and name in other_levels) or (other_crosses and other_metal in levels)
            if other != terminal and near and clash:
                raise ValueError(f"a {terminal} strap at {y0} to {y1} would short the {other} strap at {low} to {high}")
        self.straps.append((terminal, name, levels, crosses, y0, y1))
        if name == "met1":
            below, above = y1 <= self.diff.bottom - 0.14, y0 >= self.diff.top + 0.14
            if not (below and "bottom" not in self.gate_sides) and not (above and "top" not in self.gate_sides):
                raise ValueError("a met1 strap needs a side of the device without a gate bar")
            for strip in strips:
                rect(self.cell, "met1", strip.left, min(strip.bottom, y0), strip.right, max(strip.top, y1))
        else:
            for strip in strips:
                if y0 < strip.bottom or y1 > strip.top:
                    raise ValueError(f"a {name} strap must cross the strips within {strip.bottom} to {strip.top}")
                via(self.cell, db.DBox(strip.left, y0, strip.right, y1), "met1", name)
        return rect(self.cell, name, bus.left, bus.bottom, bus.right, bus.top)


def _gate_bar(cell, gates, w, side):
    """Poly bar, contacts, li and metal 1 across every gate at one end. Returns the metal 1 bar."""
    def span(offsets):
        low, high = offsets
        return (w + low, w + high) if side == "top" else (-high, -low)

    # widen a short bar to hold one contact with 0.08 of poly at its ends (licon.8a)
    left, right = gates[0][0], gates[-1][1]
    if right - left < CONTACT + 160:
        grow = -(-(CONTACT + 160 - (right - left)) // 10) * 5
        left, right = left - grow, right + grow
    low, high = span(BAR_POLY)
    poly = _draw(cell, "poly", db.Box(left, low, right, high))
    bottom, top = span(BAR_LICON)
    xs = _positions(poly.left, poly.width(), CONTACT, CONTACT_SPACE, 80)
    for x in xs:
        _draw(cell, "licon", db.Box(x, bottom, x + CONTACT, top))
    low, high = span(BAR_NPC)
    _draw(cell, "npc", db.Box(xs[0] - 100, low, xs[-1] + CONTACT + 100, high))
    low, high = span(BAR_LI)
    li = _draw(cell, "li", db.Box(xs[0] - 80, low, xs[-1] + CONTACT + 80, high))
    mcons = _positions(li.left, li.width(), 170, 190, 0)
    for x in mcons:
        _draw(cell, "mcon", db.Box(x, bottom, x + 170, top))
    low, high = span(BAR_MET1)
    return _draw(cell, "met1", db.Box(min(mcons[0] - 60, 0), low, max(mcons[-1] + 230, gates[-1][1] + SD_WIDTH), high))


def mos(cell, model, x, y, w, l, nf=1, gate="top", well=True):
    """Draw a multi-finger nfet_01v8 or pfet_01v8 with its diffusion's lower left corner at (x, y), in um.

    w is the width of one finger. gate is "top", "bottom" or "both": where poly bars join and contact
    the gates. Strips from the left are source, drain, source and so on. A pfet gets an n-well unless
    well is False. Taps are the caller's.
    """
    kind = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}[model]
    sides = {"top": ("top",), "bottom": ("bottom",), "both": ("top", "bottom")}[gate]
    if not (0.42 <= w and 0.15 <= l and nf >= 1):
        raise ValueError(f"{model} w={w} l={l} nf={nf} is below the kit's minimum")
    # draw at the origin in a scratch cell, then copy
    local = cell.layout().create_cell("mos_scratch")
    width, length = nm(w), nm(l)
    pitch = length + SD_WIDTH
    extent = nf * length + (nf + 1) * SD_WIDTH
    diff = _draw(local, "diff", db.Box(0, 0, extent, width))
    _draw(local, "nsdm" if kind == "n" else "psdm", diff.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))

    # draw the fingers
    low = -BAR_POLY[1] if "bottom" in sides else -GATE_EXTENSION
    high = width + BAR_POLY[1] if "top" in sides else width + GATE_EXTENSION
    gates = [(SD_WIDTH + index * pitch, SD_WIDTH + index * pitch + length) for index in range(nf)]
    for left, right in gates:
        _draw(local, "poly", db.Box(left, low, right, high))

    # contact the source and drain strips
    rows = _positions(0, width, CONTACT, CONTACT_SPACE, 40)
    mcons = _positions(0, width, 170, 190, 60)
    strips = []
    for index in range(nf + 1):
        left = index * pitch
        for row in rows:
            _draw(local, "licon", db.Box(left + 60, row, left + 60 + CONTACT, row + CONTACT))
        _draw(local, "li", db.Box(left + 60, min(0, rows[0] - 80), left + 60 + CONTACT, max(width, rows[-1] + CONTACT + 80)))
        for row in mcons:
            _draw(local, "mcon", db.Box(left + 60, row, left + 230, row + 170))
        middle = left + SD_WIDTH // 2
        strips.append(_draw(local, "met1", db.Box(middle - STRIP_WIDTH // 2, 0, middle + STRIP_WIDTH // 2, width)))

    bars = [_gate_bar(local, gates, width, side) for side in sides]

    well_box = None
    if kind == "p":
        box = local.bbox_per_layer(layer(local, "poly")) + diff.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
        well_box = db.Box(-WELL_ENCLOSURE, box.bottom, extent + WELL_ENCLOSURE, box.top)
        if well:
            _draw(local, "nwell", well_box)

    # copy into the caller's cell at (x, y)
    shift = db.Trans(nm(x), nm(y))
    for index in cell.layout().layer_indexes():
        cell.shapes(index).insert(local.shapes(index), shift)
    bbox = local.bbox()
    local.delete()

    def moved(box):
        return um(box.transformed(shift))

    return Mos(cell, model, w, l, nf, moved(diff), [moved(box) for box in strips[0::2]],
               [moved(box) for box in strips[1::2]], [moved(box) for box in bars],
               moved(well_box) if well_box else None, moved(bbox), sides)


def nfet(cell, x, y, w, l, nf=1, gate="top"):
    return mos(cell, "sky130_fd_pr__nfet_01v8", x, y, w, l, nf, gate)


def pfet(cell, x, y, w, l, nf=1, gate="top", well=True):
    return mos(cell, "sky130_fd_pr__pfet_01v8", x, y, w, l, nf, gate, well)


def tap(cell, x0, y0, x1, y1, kind, well=False):
    """A body tap over the box in um: "p" for the substrate, "n" for an n-well. Returns its metal 1.

    Contacts run along the longer side. well=True draws the n-well around an n-tap; otherwise the
    tap must lie 0.18 um inside the caller's well.
    """
    box = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    along_x = box.width() >= box.height()
    across = box.height() if along_x else box.width()
    if across < CONTACT:
        raise ValueError("a tap must be at least 0.17 um wide")
    _draw(cell, "tap", box)
    _draw(cell, "psdm" if kind == "p" else "nsdm", box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    if kind == "n" and well:
        _draw(cell, "nwell", box.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
    middle = (box.bottom + box.top) // 2 if along_x else (box.left + box.right) // 2
    low = _snap(middle - CONTACT // 2)

    def oriented(start, end, left, right):
        return db.Box(start, left, end, right) if along_x else db.Box(left, start, right, end)

    start, length = (box.left, box.width()) if along_x else (box.bottom, box.height())
    contacts = _positions(start, length, CONTACT, CONTACT_SPACE, 120)
    if not contacts:
        raise ValueError("a tap must be at least 0.41 um long")
    for position in contacts:
        _draw(cell, "licon", oriented(position, position + CONTACT, low, low + CONTACT))
    li = _draw(cell, "li", oriented(contacts[0] - 80, contacts[-1] + CONTACT + 80, low, low + CONTACT))
    span = (li.left, li.width()) if along_x else (li.bottom, li.height())
    for position in _positions(*span, 170, 190, 60):
        _draw(cell, "mcon", oriented(position, position + 170, low, low + 170))
    half = STRIP_WIDTH // 2
    centre = low + CONTACT // 2
    metal = oriented(contacts[0] - 80, contacts[-1] + CONTACT + 80, centre - half, centre + half)
    return um(_draw(cell, "met1", _min_metal("met1", metal)))


def nwell(cell, x0, y0, x1, y1):
    return rect(cell, "nwell", x0, y0, x1, y1)


def poly_contact(cell, x0, y0, x1, y1):
    """Contact a poly pad over the box in um (at least 0.27 by 0.33) to li, with its npc. Returns the li pad.

    The pad must keep 0.19 um from n diffusion and 0.235 um from p diffusion.
    """
    box = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    if min(box.width(), box.height()) < CONTACT + 100 or max(box.width(), box.height()) < CONTACT + 160:
        raise ValueError("a poly contact needs a pad of at least 0.27 by 0.33 um")
    _draw(cell, "poly", box)
    wide = box.width() >= box.height()
    inset_x, inset_y = (80, 50) if wide else (50, 80)
    xs = _positions(box.left, box.width(), CONTACT, CONTACT_SPACE, inset_x)
    ys = _positions(box.bottom, box.height(), CONTACT, CONTACT_SPACE, inset_y)
    for x in xs:
        for y in ys:
            _draw(cell, "licon", db.Box(x, y, x + CONTACT, y + CONTACT))
    contacts = db.Box(xs[0], ys[0], xs[-1] + CONTACT, ys[-1] + CONTACT)
    _draw(cell, "npc", contacts.enlarged(100, 100))
    li = contacts.enlarged(80, 0) if wide else contacts.enlarged(0, 80)
    return um(_draw(cell, "li", _min_metal("li", li)))


# Poly resistor

@dataclasses.dataclass
class Resistor:
    w: float
    l: float
    segments: int
    ends: list
    bbox: db.DBox

    def spice(self, name, first, second, body):
        return f"{name} {first} {second} {body} sky130_fd_pr__res_high_po w={self.w:g} l={self.l * self.segments:g}"


def resistor(cell, x, y, w, l, segments=1, space=0.4):
    """Draw res_high_po as straight vertical segments in series, from the lower left corner (x, y) in um.

    l is the body of one segment (the 66/13 marker, which Magic reports as l), and LVS adds the
    segments up. Neighbours are joined on metal 1, top and bottom in turn. ends holds the metal 1
    heads of the first and last segment: the last is at the top for an odd count.
    """
    # Wider kit widths need more than one contact slot in a head, which this does not draw.
    if round(w, 3) not in (0.35, 0.69):
        raise ValueError(f"only res_high_po of 0.35 and 0.69 um is drawn, not {w}")
    width, body, gap = nm(w), nm(l), nm(space)
    if gap < 210:
        raise ValueError("segments must be 0.21 um apart")
    x0, y0 = nm(x), nm(y)
    height = 2 * RES_HEAD + body
    heads = []
    slot_width, slot_length = RES_SLOT
    for index in range(segments):
        left = x0 + index * (width + gap)
        _draw(cell, "poly", db.Box(left, y0, left + width, y0 + height))
        _draw(cell, "poly_res", db.Box(left, y0 + RES_HEAD, left + width, y0 + RES_HEAD + body))
        pair = []
        slot_left = left + (width - slot_width) // 2
        for slot_bottom in (y0 + 80, y0 + RES_HEAD + body):
            _draw(cell, "licon", db.Box(slot_left, slot_bottom, slot_left + slot_width, slot_bottom + slot_length))
            li = _draw(cell, "li", db.Box(left, slot_bottom - 80, left + width, slot_bottom + slot_length + 80))
            columns = _positions(left, width, 170, 190, 0)
            rows = _positions(li.bottom, li.height(), 170, 190, 95)
            for column in columns:
                for row in rows:
                    _draw(cell, "mcon", db.Box(column, row, column + 170, row + 170))
            pair.append(_draw(cell, "met1", db.Box(columns[0] - 40, li.bottom + 30, columns[-1] + 210, li.top - 30)))
        heads.append(pair)

    # join the segments in series
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        _draw(cell, "met1", heads[index][end] + heads[index + 1][end])

    # cover the array with its implants
    poly = db.Box(x0, y0, x0 + segments * width + (segments - 1) * gap, y0 + height)
    rpm = _grow_to(poly.enlarged(RES_RPM, RES_RPM), RPM_MIN_WIDTH, RPM_MIN_WIDTH)
    _draw(cell, "rpm", rpm)
    _draw(cell, "psdm", poly.enlarged(RES_PSDM, RES_PSDM))
    _draw(cell, "npc", poly.enlarged(RES_NPC, RES_NPC))
    last = heads[-1][1 if segments % 2 else 0]
    return Resistor(w, l, segments, [um(heads[0][0]), um(last)], um(rpm))


# MIM capacitors

@dataclasses.dataclass
class Mim:
    model: str
    w: float
    l: float
    cap: db.DBox
    top: db.DBox
    bottom: db.DBox
    bbox: db.DBox

    def spice(self, name, top, bottom):
        return f"{name} {top} {bottom} {self.model} w={self.w:g} l={self.l:g}"


def _mim(cell, box, level):
    cap_layer, cut, lower, upper = {1: ("capm", "via3", "met3", "met4"), 2: ("cap2m", "via4", "met4", "met5")}[level]
    _draw(cell, cap_layer, box)
    bottom = box.enlarged(MIM_BOTTOM[level], MIM_BOTTOM[level])
    _draw(cell, lower, bottom)
    top = _draw(cell, upper, box.enlarged(-MIM_TOP[level], -MIM_TOP[level]))
    size, space = CUTS[cut][2], CUTS[cut][3]
    inset = MIM_CUT_INSET[level]
    _cuts(cell, cut, box, size, space, inset, inset)
    return top, bottom


def mim(cell, x, y, w, l, level=1):
    """Draw cap_mim_m3_1 (level 1: met3 bottom, capm, via3, met4 top) or cap_mim_m3_2 (level 2: met4
    bottom, cap2m, via4, met5 top), the cap layer w by l um from (x, y)."""
    if min(w, l) < 2:
        raise ValueError("a MIM must be at least 2 um on a side")
    box = db.Box(nm(x), nm(y), nm(x + w), nm(y + l))
    top, bottom = _mim(cell, box, level)
    model = f"sky130_fd_pr__cap_mim_m3_{level}"
    return Mim(model, w, l, um(box), um(top), um(bottom), um(top + bottom))


@dataclasses.dataclass
class MimStack:
    lower: Mim
    upper: Mim
    outer: db.DBox      # the joined outer plates: met3 below and met5 above, over this box
    inner: db.DBox      # met4 between them
    bbox: db.DBox

    def spice(self, name, inner, outer):
        """The two devices, each top plate first."""
        return "\n".join([self.lower.spice(f"{name}_1", inner, outer), self.upper.spice(f"{name}_2", outer, inner)])


def mim_stack(cell, x, y, w, l):
    """A cap_mim_m3_2 stacked on a cap_mim_m3_1 of the same size, the cap layers w by l um from (x, y).

    The met4 between them is one node (inner). The met3 and met5 plates are joined on the right through
    a met4 island, and both reach over the box outer.
    """
    box = db.Box(nm(x), nm(y), nm(x + w), nm(y + l))
    _draw(cell, "capm", box)
    _draw(cell, "cap2m", box)
    inner = _draw(cell, "met4", box.enlarged(MIM_BOTTOM[2], MIM_BOTTOM[2]))
    _cuts(cell, "via3", box, 200, 200, MIM_CUT_INSET[1], MIM_CUT_INSET[1])
    _cuts(cell, "via4", box, 800, 800, MIM_CUT_INSET[2], MIM_CUT_INSET[2])

    # join the outer plates beside the stack
    island = db.Box(box.right + MIM_JOIN_GAP, box.bottom, box.right + MIM_JOIN_GAP + MIM_JOIN_WIDTH, box.top)
    _draw(cell, "met4", island)
    lower = box.enlarged(MIM_BOTTOM[1], MIM_BOTTOM[1])
    lower = _draw(cell, "met3", db.Box(lower.left, lower.bottom, island.right, lower.top))
    upper = box.enlarged(-MIM_TOP[2], -MIM_TOP[2])
    upper = _draw(cell, "met5", db.Box(upper.left, upper.bottom, island.right, upper.top))
    _cuts(cell, "via3", island, 200, 200, 90, 90)
    _cuts(cell, "via4", island, 800, 800, 400, 400)

    first = Mim("sky130_fd_pr__cap_mim_m3_1", w, l, um(box), um(inner), um(lower), um(lower + inner))
    second = Mim("sky130_fd_pr__cap_mim_m3_2", w, l, um(box), um(upper), um(inner), um(upper + inner))
    outer = db.Box(island.left, upper.bottom, island.right, upper.top)
    return MimStack(first, second, um(outer), um(inner), um(lower + inner + upper))
