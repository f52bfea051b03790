import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "lvtn": (125, 44),
}
TEXT_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# cut between a metal and the next one up: name, size, space, enclosure
CUTS = {
    "li1": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
}

GRID = 0.005


class Device:
    """Bounding box, met1 terminals and, for rows, the finger and column boxes of a drawn device."""

    def __init__(self, bbox, terminals, fingers=None, columns=None):
        self.bbox = bbox
        self.terminals = terminals
        self.fingers = fingers or []
        self.columns = columns or []

    def __getitem__(self, name):
        return self.terminals[name]


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def probe(draw, *args, **kwargs):
    """Draw a device at the origin of a scratch layout to learn its size and terminal offsets."""
    scratch = db.Layout()
    scratch.dbu = 0.001
    return draw(scratch.create_cell("probe"), 0, 0, *args, **kwargs)


def rect(cell, layer, left, bottom, right, top):
    """Draw one rectangle on a named layer and return it as a DBox."""
    box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
    layout = cell.layout()
    cell.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def label(cell, text, x, y, layer="met1"):
    """Place a net label on the text layer of a metal."""
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def _count(span, size, space):
    return max(0, int(math.floor((span + space) / (size + space) + 1e-9)))


def _cut_array(shapes, layer, left, bottom, right, top, size, space):
    # centred array of square cuts inside the given area
    columns = _count(right - left, size, space)
    rows = _count(top - bottom, size, space)
    pitch = size + space
    # the origin is snapped once, so that rounding never closes the spacing between two cuts
    x0 = snap((left + right) / 2 - (columns * pitch - space) / 2)
    y0 = snap((bottom + top) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = snap(x0 + i * pitch)
            y = snap(y0 + j * pitch)
            shapes.append((layer, (x, y, x + size, y + size)))
    return columns * rows


class _Drawing:
    # shapes collected in local coordinates, then moved so that the bounding box starts at (x, y)

    def __init__(self):
        self.shapes = []

    def add(self, layer, left, bottom, right, top):
        self.shapes.append((layer, (snap(left), snap(bottom), snap(right), snap(top))))
        return (snap(left), snap(bottom), snap(right), snap(top))

    def cuts(self, layer, left, bottom, right, top, size, space):
        return _cut_array(self.shapes, layer, left, bottom, right, top, size, space)

    def bounds(self):
        lefts, bottoms, rights, tops = zip(*(box for _, box in self.shapes))
        return min(lefts), min(bottoms), max(rights), max(tops)

    def place(self, cell, x, y):
        left, bottom, _, _ = self.bounds()
        dx, dy = snap(x - left), snap(y - bottom)
        for layer, (l, b, r, t) in self.shapes:
            rect(cell, layer, l + dx, b + dy, r + dx, t + dy)
        return dx, dy

    @staticmethod
    def moved(box, dx, dy):
        l, b, r, t = box
        return db.DBox(snap(l + dx), snap(b + dy), snap(r + dx), snap(t + dy))


def transistor_row(cell, x, y, w, l, nf, lvt=False, dummies=0, pattern=None, bus=0.5, p=False):
    """Draw an nfet_01v8 (or _lvt) row at (x, y), or with p a pfet_01v8 (or _lvt) row in its own n-well;
    terminals g, d, s, or ga, gb, da, db, s for a pattern like "abba"."""
    finger = snap(w / nf)
    pitch = snap(l + 0.29)
    top = finger

    # gate order along the row
    if pattern:
        if nf % 2:
            raise ValueError("an interleaved row needs an even nf a device")
        names = sorted(set(pattern))
        if len(names) != 2 or pattern.count(names[0]) * 2 != nf or pattern.count(names[1]) * 2 != nf:
            raise ValueError("pattern must hold two devices with nf / 2 finger pairs each")
        gates = [name for name in pattern for _ in range(2)]
    else:
        names = ["g"]
        gates = ["g"] * nf
    if dummies and len(gates) % 2:
        raise ValueError("dummies need an even number of fingers, so that both row ends are sources")
    gates = ["dummy"] * dummies + gates + ["dummy"] * dummies
    count = len(gates)

    # column nets: sources on even columns of the active part, drains between finger pairs
    columns = []
    for k in range(count + 1):
        j = k - dummies
        if j <= 0 or j >= count - 2 * dummies:
            columns.append("s" if j <= 0 or (count - 2 * dummies) % 2 == 0 else "d")
        elif j % 2 == 0:
            columns.append("s")
        else:
            columns.append("d" + gates[k - 1] if pattern else "d")
    upper = names[0] if pattern else "g"
    lower = names[1] if pattern else None

    drawing = _Drawing()
    add = drawing.add
    xs = [k * pitch for k in range(count + 1)]
    first, last = xs[0], xs[-1]

    # diffusion and implants
    add("diff", first - 0.145, 0, last + 0.145, top)
    add("psdm" if p else "nsdm", first - 0.27, -0.125, last + 0.27, top + 0.125)
    if p:
        # the well encloses the diffusion by 0.18 um; its tap is the caller's (ntap_bar)
        add("nwell", first - 0.145 - 0.18, -0.18, last + 0.145 + 0.18, top + 0.18)
    if lvt:
        add("lvtn", first + 0.145 - 0.18, -0.18, last - 0.145 + 0.18, top + 0.18)

    # bus heights
    drain_bottom = top + 0.14
    drain_top = drain_bottom + bus
    second_bottom = drain_top + 0.2
    second_top = second_bottom + bus
    source_top = -0.14
    source_bottom = source_top - bus
    upper_bar = (top + 0.34, top + 0.67)
    lower_bar = (-0.67, -0.34)
    dummy_bar = (-1.21, -0.88) if pattern else lower_bar

    # source and drain columns
    column_boxes = []
    for k, xc in enumerate(xs):
        net = columns[k]
        add("li1", xc - 0.085, 0, xc + 0.085, top)
        # li1 is as wide as the contacts, so it must enclose them by 0.08 at both ends (li.5)
        drawing.cuts("licon", xc - 0.085, 0.08, xc + 0.085, top - 0.08, 0.17, 0.17)
        drawing.cuts("mcon", xc - 0.085, 0.06, xc + 0.085, top - 0.06, 0.17, 0.19)
        box = add("met1", xc - 0.115, 0, xc + 0.115, top)
        column_boxes.append((box, net))
        if net == "s":
            bottom = dummy_bar[0] + 0.05 if dummies and (k <= dummies or k >= count - dummies) else source_bottom
            add("met1", xc - 0.115, min(bottom, source_bottom), xc + 0.115, 0)
        elif pattern and net == "d" + lower:
            # second drain crosses the first drain bus on met2
            add("met1", xc - 0.16, top - 0.32, xc + 0.16, top)
            add("via", xc - 0.075, top - 0.235, xc + 0.075, top - 0.085)
            add("met2", xc - 0.16, top - 0.32, xc + 0.16, second_top)
            middle = (second_bottom + second_top) / 2
            add("via", xc - 0.075, middle - 0.075, xc + 0.075, middle + 0.075)
        else:
            add("met1", xc - 0.115, top, xc + 0.115, drain_bottom)

    # gate fingers
    finger_boxes = []
    for k, name in enumerate(gates):
        left = xs[k] + 0.145
        right = left + l
        if name == upper:
            bottom, upper_end = -0.13, upper_bar[0]
        elif name == lower:
            bottom, upper_end = lower_bar[1], top + 0.13
        else:
            bottom, upper_end = dummy_bar[1], top + 0.13
        add("poly", left, bottom, right, upper_end)
        finger_boxes.append((db.DBox(snap(left), 0, snap(right), snap(top)), name))

    # gate bars, poly under li1, joined to a met1 pad beyond one row end
    terminals = {}
    pad_right = (last + 0.26, last + 0.76)
    pad_left = (first - 0.76, first - 0.26)
    for name, (bar_bottom, bar_top), (pad_lo, pad_hi) in (
        (upper, upper_bar, pad_right),
        (lower, lower_bar, pad_left),
    ):
        if name is None:
            continue
        ks = [k for k, g in enumerate(gates) if g == name]
        left = xs[ks[0]] + 0.145
        right = xs[ks[-1]] + 0.145 + l
        if right - left < 0.27:
            grow = (0.27 - (right - left)) / 2
            left, right = left - grow, right + grow
        add("poly", left, bar_bottom, right, bar_top)
        drawing.cuts("licon", left + 0.05, bar_bottom + 0.08, right - 0.05, bar_top - 0.08, 0.17, 0.17)
        cut_bottom, cut_top = bar_bottom + 0.08, bar_top - 0.08
        add("li1", min(left - 0.03, pad_lo), cut_bottom, max(right + 0.03, pad_hi), cut_top)
        drawing.cuts("mcon", pad_lo, cut_bottom, pad_hi, cut_top, 0.17, 0.19)
        pad = add("met1", pad_lo, cut_bottom - 0.03, pad_hi, cut_top + 0.03)
        terminals["g" + (name if pattern else "")] = pad

    # dummy gates tie to the source bus
    if dummies:
        for ks in (range(dummies), range(count - dummies, count)):
            left = xs[ks[0]] + 0.145 - max(0, 0.27 - l) / 2
            right = xs[ks[-1]] + 0.145 + l + max(0, 0.27 - l) / 2
            add("poly", left, dummy_bar[0], right, dummy_bar[1])
            drawing.cuts("licon", left + 0.05, dummy_bar[0] + 0.08, right - 0.05, dummy_bar[1] - 0.08, 0.17, 0.17)
            add("li1", left - 0.03, dummy_bar[0], right + 0.03, dummy_bar[1])
            drawing.cuts("mcon", left, dummy_bar[0] + 0.08, right, dummy_bar[1] - 0.08, 0.17, 0.19)
            add("met1", xs[ks[0]] - 0.115, dummy_bar[0] + 0.05, xs[ks[-1] + 1] + 0.115, dummy_bar[1] - 0.05)

    # npc over every poly contact
    if pattern or dummies:
        add("npc", first - 0.1, (dummy_bar[0] if dummies else lower_bar[0]) - 0.02, last + 0.1, lower_bar[1] + 0.02)
    add("npc", first - 0.1, upper_bar[0] - 0.02, last + 0.1, upper_bar[1] + 0.02)

    # buses
    span = (first - 0.115, last + 0.115)
    terminals["s"] = add("met1", span[0], source_bottom, span[1], source_top)
    if pattern:
        terminals["d" + upper] = add("met1", span[0], drain_bottom, span[1], drain_top)
        terminals["d" + lower] = add("met1", span[0], second_bottom, span[1], second_top)
    else:
        terminals["d"] = add("met1", span[0], drain_bottom, span[1], drain_top)

    dx, dy = drawing.place(cell, x, y)
    left, bottom, right, top_edge = drawing.bounds()
    return Device(
        db.DBox(snap(left + dx), snap(bottom + dy), snap(right + dx), snap(top_edge + dy)),
        {name: drawing.moved(box, dx, dy) for name, box in terminals.items()},
        [(drawing.moved((b.left, b.bottom, b.right, b.top), dx, dy), name) for b, name in finger_boxes],
        [(drawing.moved(box, dx, dy), net) for box, net in column_boxes],
    )


def _head(drawing, w, near, direction):
    # li1, mcon and met1 of a 2.16 um contact head whose body side is at near
    far = near + direction * 2.16
    low, high = min(near, far), max(near, far)
    drawing.add("li1", 0, low, w, high)
    return _mcon_field(drawing, w, low, high)


def _mcon_field(drawing, w, low, high):
    # centred mcon array under met1 across a head of width w
    columns = _count(w - 0.08, 0.17, 0.19)
    rows = _count(high - low - 0.08, 0.17, 0.19)
    width = columns * 0.36 - 0.19
    height = rows * 0.36 - 0.19
    left = snap(w / 2 - width / 2)
    bottom = snap((low + high) / 2 - height / 2)
    drawing.cuts("mcon", left, bottom, left + width, bottom + height, 0.17, 0.19)
    return drawing.add("met1", left - 0.06, bottom - 0.04, left + width + 0.06, bottom + height + 0.04)


def _result(cell, drawing, x, y, terminals):
    dx, dy = drawing.place(cell, x, y)
    left, bottom, right, top = drawing.bounds()
    return Device(
        db.DBox(snap(left + dx), snap(bottom + dy), snap(right + dx), snap(top + dy)),
        {name: drawing.moved(box, dx, dy) for name, box in terminals.items()},
    )


def res_high_po(cell, x, y, w, l, count=1, space=0.4):
    """Draw count vertical res_high_po side by side in shared implants; terminal a is the bottom head."""
    w, l = snap(w), snap(l)
    drawing = _Drawing()
    add = drawing.add
    span = count * w + (count - 1) * space
    add("psdm", -0.11, -2.19, span + 0.11, l + 2.19)
    add("rpm", -0.2, -2.28, span + 0.2, l + 2.28)
    add("npc", -0.095, -2.175, span + 0.095, l + 2.175)
    slots = int(math.floor((w - 0.69) / 0.71 + 1e-9)) + 1
    terminals = {}
    for index in range(count):
        body = _Drawing()
        body.add("poly", 0, -2.08, w, l + 2.08)
        body.add("polyres", 0, 0, w, l)
        for i in range(slots):
            centre = w / 2 + (i - (slots - 1) / 2) * 0.71
            body.add("licon", centre - 0.095, l, centre + 0.095, l + 2.0)
            body.add("licon", centre - 0.095, -2.0, centre + 0.095, 0)
        heads = {"a": _head(body, w, 0.08, -1), "b": _head(body, w, l - 0.08, 1)}
        offset = snap(index * (w + space))
        for layer, (left, bottom, right, top) in body.shapes:
            add(layer, left + offset, bottom, right + offset, top)
        for name, (left, bottom, right, top) in heads.items():
            terminals[name + str(index)] = (snap(left + offset), bottom, snap(right + offset), top)
    terminals["a"], terminals["b"] = terminals["a0"], terminals["b0"]
    return _result(cell, drawing, x, y, terminals)


def res_generic_po(cell, x, y, w, l):
    """Draw a vertical res_generic_po with its lower left corner at (x, y); terminal a is the bottom head."""
    w, l = snap(w), snap(l)
    drawing = _Drawing()
    add = drawing.add
    add("poly", 0, -0.79, w, l + 0.79)
    add("polyres", 0, 0, w, l)
    terminals = {}
    for name, near, far in (("a", -0.2, -0.71), ("b", l + 0.2, l + 0.71)):
        low, high = min(near, far), max(near, far)
        drawing.cuts("licon", 0.08, low, w - 0.08, high, 0.17, 0.17)
        add("npc", -0.1, low - 0.1, w + 0.1, high + 0.1)
        li_low, li_high = (-0.79, -0.12) if name == "a" else (l + 0.12, l + 0.79)
        add("li1", 0, li_low, w, li_high)
        terminals[name] = _mcon_field(drawing, w, li_low, li_high)
    return _result(cell, drawing, x, y, terminals)


def via_stack(cell, box, bottom="met1", top="met2"):
    """Fill a box with metal on every layer from bottom to top and the cuts between them."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    if lower > upper:
        lower, upper = upper, lower
    for index in range(lower, upper + 1):
        rect(cell, METALS[index], box.left, box.bottom, box.right, box.top)
    shapes = []
    for index in range(lower, upper):
        name, size, space, enclosure = CUTS[METALS[index]]
        made = _cut_array(
            shapes, name, box.left + enclosure, box.bottom + enclosure, box.right - enclosure, box.top - enclosure, size, space
        )
        if not made:
            raise ValueError(f"box {box} too small for a {name}")
    for layer, (l, b, r, t) in shapes:
        rect(cell, layer, l, b, r, t)
    return box


def tap_ring(cell, box, width=0.5, gap=0.5):
    """Draw a p+ substrate tap ring with li1 and met1 around a box, gap um outside it."""
    inner = db.DBox(box.left - gap, box.bottom - gap, box.right + gap, box.top + gap)
    outer = inner.enlarged(width, width)
    sides = {
        "bottom": (outer.left, outer.bottom, outer.right, inner.bottom),
        "top": (outer.left, inner.top, outer.right, outer.top),
        "left": (outer.left, inner.bottom, inner.left, inner.top),
        "right": (inner.right, inner.bottom, outer.right, inner.top),
    }
    terminals = {}
    for name, (l, b, r, t) in sides.items():
        for layer in ("tap", "li1"):
            rect(cell, layer, l, b, r, t)
        terminals[name] = rect(cell, "met1", l, b, r, t)
        shapes = []
        if name in ("left", "right"):
            b, t = b + 0.1, t - 0.1
        _cut_array(shapes, "licon", l + 0.12, b + 0.12, r - 0.12, t - 0.12, 0.17, 0.17)
        _cut_array(shapes, "mcon", l + 0.06, b + 0.06, r - 0.06, t - 0.06, 0.17, 0.19)
        for layer, (cl, cb, cr, ct) in shapes:
            rect(cell, layer, cl, cb, cr, ct)
    rect(cell, "psdm", outer.left - 0.125, outer.bottom - 0.125, outer.right + 0.125, inner.bottom + 0.125)
    rect(cell, "psdm", outer.left - 0.125, inner.top - 0.125, outer.right + 0.125, outer.top + 0.125)
    rect(cell, "psdm", outer.left - 0.125, inner.bottom, inner.left + 0.125, inner.top)
    rect(cell, "psdm", inner.right - 0.125, inner.bottom, outer.right + 0.125, inner.top)
    return Device(outer.enlarged(0.125, 0.125), terminals)


def ntap_bar(cell, box):
    """Draw a straight n+ well tap with li1 and met1 over a box, in an n-well that encloses it by 0.18 um."""
    rect(cell, "nwell", box.left - 0.18, box.bottom - 0.18, box.right + 0.18, box.top + 0.18)
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    rect(cell, "li1", box.left, box.bottom, box.right, box.top)
    rect(cell, "nsdm", box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    shapes = []
    for layer, inset, size, space in (("licon", 0.12, 0.17, 0.17), ("mcon", 0.06, 0.17, 0.19)):
        _cut_array(shapes, layer, box.left + inset, box.bottom + inset, box.right - inset, box.top - inset, size, space)
    for layer, (l, b, r, t) in shapes:
        rect(cell, layer, l, b, r, t)
    return rect(cell, "met1", box.left, box.bottom, box.right, box.top)


def tap_bar(cell, box):
    """Draw a straight p+ substrate tap with li1 and met1 over a box; it may abut a ring at its ends."""
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    rect(cell, "li1", box.left, box.bottom, box.right, box.top)
    rect(cell, "psdm", box.left - 0.125, box.bottom - 0.125, box.right + 0.125, box.top + 0.125)
    # cuts stay 0.2 um back from the ends, clear of the cuts of an abutting ring
    ends = (0.2, 0) if box.width() >= box.height() else (0, 0.2)
    shapes = []
    for layer, inset, size, space in (("licon", 0.12, 0.17, 0.17), ("mcon", 0.06, 0.17, 0.19)):
        _cut_array(
            shapes,
            layer,
            box.left + inset + ends[0],
            box.bottom + inset + ends[1],
            box.right - inset - ends[0],
            box.top - inset - ends[1],
            size,
            space,
        )
    for layer, (l, b, r, t) in shapes:
        rect(cell, layer, l, b, r, t)
    return rect(cell, "met1", box.left, box.bottom, box.right, box.top)


def cmos_row(cell, name, x, diff_edge, w, l, nf, p=False, lvt=False):
    """A row drawn in a child cell named name, with its diffusion's lower edge (n) or upper edge (p) at diff_edge.

    The p row is mirrored about its length, so that its source bus faces a vdd rail above it and its
    drain bus and gate pad face down. Returns the terminal boxes and the bounding box in cell coordinates."""
    layout = cell.layout()
    child = layout.create_cell(name)
    device = transistor_row(child, 0, 0, w, l, nf, lvt=lvt, p=p)
    diff_bottom = device.fingers[0][0].bottom
    if p:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, diff_edge + diff_bottom))
    else:
        trans = db.DTrans(db.DVector(x, diff_edge - diff_bottom))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))
    return {key: box.transformed(trans) for key, box in device.terminals.items()}, device.bbox.transformed(trans)


def cmos_frame(cell, width, height, well_bottom, rail=2.8):
    """Rails of a CMOS block: met1 vss along the bottom and vdd along the top, each rail-high and
    labelled, with a p-tap bar under vss, an n-tap bar under vdd, and one n-well from well_bottom up
    over the n-tap."""
    rect(cell, "met1", 0, 0, width, rail)
    rect(cell, "met1", 0, height - rail, width, height)
    label(cell, "vss", width / 2, rail / 2)
    label(cell, "vdd", width / 2, height - rail / 2)
    tap_bar(cell, db.DBox(0.4, 0.8, width - 0.4, 1.4))
    ntap_bar(cell, db.DBox(0.4, height - 1.4, width - 0.4, height - 0.8))
    rect(cell, "nwell", 0.22, well_bottom, width - 0.22, height - 0.62)


def port(cell, name, x, y, size=0.9):
    """A signal port: a met2 square centred on (x, y) with its label."""
    box = rect(cell, "met2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    label(cell, name, x, y, "met2")
    return box
