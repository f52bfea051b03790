import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

# sizes of circuits/input_buffer.sp: w, l, nf for transistors and w, l for resistors
SIZES = {
    "xm1": (240, 0.5, 24),
    "xm2": (240, 0.5, 24),
    "xm3": (760.5, 0.9375, 90),
    "xm4": (760.5, 0.9375, 90),
    "xm5": (50.7, 0.9375, 6),
    "xrs": (2.85, 5.4),
    "xrl": (5.73, 27.25),  # xrlp1-4, xrln1-4
    "xrt": (2, 2),  # xrtp, xrtn
}

# 0.9375 um is off the 5 nm grid, so the tails and the diode are drawn at 0.94 um, inside LVS's 1 % tolerance
TAIL_L = 0.94

# tail rows from the bottom up, one letter a finger pair: a is xm3 (sp), b is xm4 (sn), c is the diode xm5.
# Each row is symmetric about its diode pair with a and b swapped, so both tails share one centroid.
HALF = "abbaabbaabbaabb"
SWAP = str.maketrans("ab", "ba")
ROW = HALF + "c" + HALF[::-1].translate(SWAP)
TAIL_ROWS = [ROW, ROW.translate(SWAP), ROW]

# pair segments of 12 fingers, column by column from the bottom: (device, drain, source); the gate
# routes below take xm1 (inp) at the lower left and upper right
PAIR_COLUMNS = [
    [("xm1", "outn", "sp"), ("xm2", "outp", "sn")],
    [("xm2", "outp", "sn"), ("xm1", "outn", "sp")],
]
PAIR_SEGMENTS = 2

# load strips from the left, in two groups of four beside the pair
LOADS = ["outp", "outn", "outn", "outp"]

RAIL = 2.8
RING = 1.0
RING_GAP = 0.5
SOURCE_BUS = 0.7
TAIL_BUS = 0.32
PAIR_BUS = 0.5
OUT_BUS = 1.0
STRAP = 0.5
TRACK = 0.5
JUMPER = 1.0
PORT = 0.8
SEGMENT_GAP = 1.5
ROW_GAP = 0.75
BUS_GAP = 0.5
TAP_GAP = 0.2
TAP_BAR = 0.5
STRIP = 0.5
STRIP_GAP = 0.6
LOAD_GAP = 1.0
TRACK_PITCH = 1.5
# verticals over each pair column, as offsets from its left edge: lower source, lower drain, upper source, upper drain
VERTICALS = (1.5, 4.0, 6.5, 9.0)


def _vertical(cell, layer, x, y1, y2, width=TRACK):
    return dv.rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def _horizontal(cell, layer, y, x1, x2, width=TRACK):
    return dv.rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def _stack(cell, x, y, width=TRACK, height=TRACK):
    return dv.via_stack(cell, db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2), "met1", "met2")


def _port(cell, name, x, y):
    box = dv.rect(cell, "met2", x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)
    dv.label(cell, name, box.center().x, box.center().y, "met2")
    return box


def _erase(cell, layer, box):
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*dv.LAYERS[layer]))
    target = box.to_itype(layout.dbu)
    for shape in shapes.each():
        if shape.is_box() and shape.box == target:
            shapes.erase(shape)
            return
    raise ValueError(f"no {layer} box at {box}")


def _pad_via(cell, pad):
    # a gate pad is too short for a via: grow it downwards, beside the row's last source column
    grown = dv.rect(cell, "met1", pad.left, pad.bottom - 0.18, pad.right, pad.top)
    dv.via_stack(cell, grown, "met1", "met2")
    return grown


def _check_tails():
    letters = "".join(TAIL_ROWS)
    counts = {name: letters.count(name) for name in "abc"}
    wanted = {"a": SIZES["xm3"][2] // 2, "b": SIZES["xm4"][2] // 2, "c": SIZES["xm5"][2] // 2}
    if counts != wanted:
        raise ValueError(f"tail rows hold {counts} finger pairs, the circuit {wanted}")
    moments = {name: sum(k - (len(row) - 1) / 2 for row in TAIL_ROWS for k, letter in enumerate(row) if letter == name)
               for name in "abc"}
    if any(abs(value) > 1e-9 for value in moments.values()):
        raise ValueError(f"tail rows are off centre: {moments}")


def tail_row(cell, x, y, letters):
    """A tail row with one shared gate and source. Drains go up to the sp bus above the gate bar (a),
    down on met2 jumpers to the sn bus below the source bus (b), or to the gate strip in li1 (c, the diode)."""
    w, _, nf = SIZES["xm3"]
    fingers = 2 * len(letters)
    row = dv.transistor_row(cell, x, y + TAIL_BUS + BUS_GAP, w / nf * fingers, TAIL_L, fingers, dummies=1, bus=SOURCE_BUS)
    _erase(cell, "met1", row["d"])
    drains = [box for box, net in row.columns if net == "d"]
    top = drains[0].top
    bottom = drains[0].bottom
    # the sp bus clears the gate bar, so that it adds no overlap to ibias
    sp = dv.rect(cell, "met1", drains[0].left, top + 0.8, drains[-1].right, top + 0.8 + TAIL_BUS)
    sn = dv.rect(cell, "met1", drains[0].left, y, drains[-1].right, y + TAIL_BUS)
    for box, letter in zip(drains, letters):
        xc = box.center().x
        if letter == "a":
            dv.rect(cell, "met1", box.left, top, box.right, sp.top)
        elif letter == "b":
            dv.rect(cell, "met1", xc - 0.16, bottom, xc + 0.16, bottom + 0.32)
            dv.rect(cell, "via", xc - 0.075, bottom + 0.085, xc + 0.075, bottom + 0.235)
            dv.rect(cell, "met2", xc - 0.16, sn.bottom, xc + 0.16, bottom + 0.32)
            dv.via_stack(cell, db.DBox(xc - 0.16, sn.bottom, xc + 0.16, sn.top))
        else:
            dv.rect(cell, "li1", xc - 0.085, top, xc + 0.085, top + 0.5)
    sources = [box.center().x for box, net in row.columns if net == "s"]
    return row, sp, sn, sources


def draw(layout):
    """Draw the input buffer into a layout and return its cell, origin at the lower left corner."""
    cell = layout.create_cell("input_buffer")
    _check_tails()

    # tail rows inside the ring, with a tap bar under each upper row; the ring's lower side lies under the vss rail
    x0 = 0.125 + RING + RING_GAP
    y = RAIL + 0.2
    tails = []
    tap_bars = []
    for index, letters in enumerate(TAIL_ROWS):
        if index:
            tap_bars.append(y + TAP_GAP)
            y += 2 * TAP_GAP + TAP_BAR
        row = tail_row(cell, x0, y, letters)
        tails.append(row)
        y = row[1].top

    # ibias trunk beside the gate pads
    trunk_x = max(row[0].bbox.right for row in tails) + 0.55
    area = db.DBox(x0, RAIL + 0.2, trunk_x + TRACK / 2 + 0.3, y + 0.2)
    ring = dv.tap_ring(cell, area, width=RING, gap=RING_GAP)
    width = ring.bbox.right
    ring_left = ring["left"].right
    ring_right = ring["right"].left
    for bottom in tap_bars:
        dv.tap_bar(cell, db.DBox(ring_left, bottom, ring_right, bottom + TAP_BAR))

    # tail sources to the ring at both ends, gates to the trunk
    for row, _, _, _ in tails:
        source = row["s"]
        dv.rect(cell, "met1", ring_left, source.bottom, source.left, source.top)
        dv.rect(cell, "met1", source.right, source.bottom, ring_right, source.top)
        pad = row["g"]
        dv.rect(cell, "met1", pad.left, pad.top - TRACK, trunk_x + TRACK / 2, pad.top)
        _stack(cell, trunk_x, pad.top - TRACK / 2)
    _vertical(cell, "met2", trunk_x, 0, tails[-1][0]["g"].top)
    _port(cell, "ibias", trunk_x, PORT / 2)

    # output buses above the ring, outn below outp
    outn_y = ring["top"].top + 0.2 + OUT_BUS / 2
    outp_y = outn_y + OUT_BUS + 0.3
    base = outp_y + OUT_BUS / 2 + 0.2

    # upper band from the left: loads, degeneration, tap strip, pair, tap strip, input tracks, loads
    w, l = SIZES["xrl"]
    loads_shape = dv.probe(dv.res_high_po, w, l, count=len(LOADS))
    w, l = SIZES["xrs"]
    rs_shape = dv.probe(dv.res_high_po, w, l)
    w, l, nf = SIZES["xm1"]
    segment_shape = dv.probe(dv.transistor_row, w / PAIR_SEGMENTS, l, nf // PAIR_SEGMENTS, lvt=True, bus=PAIR_BUS)
    segment_width = segment_shape.bbox.width()
    band = (2 * loads_shape.bbox.width() + 2 * LOAD_GAP + rs_shape.bbox.width() + 2 * (STRIP + 2 * STRIP_GAP)
            + 2 * segment_width + SEGMENT_GAP + TRACK_PITCH + TRACK)
    x = (width - band) / 2
    w, l = SIZES["xrl"]
    loads_left = dv.res_high_po(cell, x, base, w, l, count=len(LOADS))
    x = loads_left.bbox.right + LOAD_GAP
    w, l = SIZES["xrs"]
    degeneration = dv.res_high_po(cell, x, base - 0.3, w, l)
    strip_left = degeneration.bbox.right + STRIP_GAP
    columns_x = [strip_left + STRIP + STRIP_GAP]
    columns_x.append(columns_x[0] + segment_width + SEGMENT_GAP)
    strip_right = columns_x[1] + segment_width + STRIP_GAP
    inp_x = strip_right + STRIP + STRIP_GAP + TRACK / 2
    inn_x = inp_x + TRACK_PITCH
    w, l = SIZES["xrl"]
    loads_right = dv.res_high_po(cell, inn_x + TRACK / 2 + LOAD_GAP, base, w, l, count=len(LOADS))

    # pair: two rows of two segments, crossed
    w, l, nf = SIZES["xm1"]
    segments = []
    for column, x in zip(PAIR_COLUMNS, columns_x):
        lower = dv.transistor_row(cell, x, base, w / PAIR_SEGMENTS, l, nf // PAIR_SEGMENTS, lvt=True, bus=PAIR_BUS)
        upper = dv.transistor_row(cell, x, lower.bbox.top + ROW_GAP, w / PAIR_SEGMENTS, l, nf // PAIR_SEGMENTS,
                                  lvt=True, bus=PAIR_BUS)
        segments.append(((lower, column[0]), (upper, column[1])))
    upper_top = segments[0][1][0].bbox.top

    # substrate taps on both sides of the pair, tied through li1 to the ring
    for strip_x in (strip_left, strip_right):
        dv.rect(cell, "tap", strip_x, ring["top"].bottom, strip_x + STRIP, upper_top)
        dv.rect(cell, "li1", strip_x, ring["top"].bottom, strip_x + STRIP, upper_top)
        dv.rect(cell, "psdm", strip_x - 0.125, ring["top"].bottom - 0.125, strip_x + STRIP + 0.125, upper_top + 0.125)
        shapes = []
        dv._cut_array(shapes, "licon", strip_x + 0.12, ring["top"].top + 0.2, strip_x + STRIP - 0.12, upper_top - 0.12,
                      0.17, 0.17)
        for layer, (left, bottom, right, top) in shapes:
            dv.rect(cell, layer, left, bottom, right, top)

    # output buses, and the output tracks down the left edge to their ports
    buses = {"outn": outn_y, "outp": outp_y}
    bus_right = loads_right.bbox.right
    _horizontal(cell, "met1", outn_y, 0.2, bus_right, OUT_BUS)
    _horizontal(cell, "met1", outp_y, 1.6, bus_right, OUT_BUS)
    for name, track_x in (("outn", 0.45), ("outp", 1.85)):
        _vertical(cell, "met2", track_x, 0, buses[name] + OUT_BUS / 2)
        _stack(cell, track_x, buses[name], TRACK, OUT_BUS)
        _port(cell, name, track_x, PORT / 2)

    # load strips: vdd heads under the rail, output heads down to their bus on equal met2 jumpers
    for loads in (loads_left, loads_right):
        for index, net in enumerate(LOADS):
            head = loads[f"a{index}"]
            xc = head.center().x
            _stack(cell, xc, head.bottom + JUMPER / 2, JUMPER, JUMPER)
            _vertical(cell, "met2", xc, head.bottom + JUMPER, buses[net] - OUT_BUS / 2, JUMPER)
            _stack(cell, xc, buses[net], JUMPER, OUT_BUS)
    vdd_bottom = min(loads[f"b{index}"].bottom for loads in (loads_left, loads_right) for index in range(len(LOADS)))
    height = vdd_bottom + RAIL

    # pair drains down to the output buses, sources down to every tail row's bus of their net
    tail_buses = {"sp": [row[1] for row in tails], "sn": [row[2] for row in tails]}
    tail_sources = tails[0][3]
    for x, ((lower, (_, lower_drain, lower_source)), (upper, (_, upper_drain, upper_source))) in zip(columns_x, segments):
        plan = [(lower, "s", lower_source), (lower, "d", lower_drain), (upper, "s", upper_source), (upper, "d", upper_drain)]
        for offset, (device, terminal, net) in zip(VERTICALS, plan):
            bus = device[terminal]
            if terminal == "d":
                xv = x + offset
                _stack(cell, xv, bus.center().y, 1.0, bus.height())
                _vertical(cell, "met2", xv, bus.top, buses[net] - OUT_BUS / 2)
                _stack(cell, xv, buses[net], 1.0, OUT_BUS)
            else:
                # straps stand over the tails' source columns, clear of the sn jumpers
                xv = min(tail_sources, key=lambda source: abs(source - x - offset))
                _stack(cell, xv, bus.center().y, 1.0, bus.height())
                landings = tail_buses[net]
                _vertical(cell, "met2", xv, bus.top, landings[0].bottom, STRAP)
                for landing in landings:
                    dv.via_stack(cell, db.DBox(xv - 0.4, landing.bottom, xv + 0.4, landing.top))

    # degeneration: lower head to the sp source bus of the first column, upper head to its sn source bus
    (a_lower, _), (b_upper, _) = segments[0]
    (b_lower, _), (a_upper, _) = segments[1]
    head = degeneration["a"]
    source = a_lower["s"]
    dv.rect(cell, "met1", head.right - 0.2, source.bottom, source.left + 0.1, source.top)
    head = degeneration["b"]
    source = b_upper["s"]
    riser = head.center().x
    _vertical(cell, "met1", riser, head.bottom, source.top)
    dv.rect(cell, "met1", riser - TRACK / 2, source.bottom, source.left + 0.1, source.top)

    # gates: inp on met2 above the pair, inn on met1 between its rows
    inn_y = (a_lower["d"].top + b_upper["s"].bottom) / 2
    gap_x = a_lower["g"].center().x
    inp_y = a_upper["d"].top + 0.5
    for pad in (a_lower["g"], a_upper["g"]):
        _pad_via(cell, pad)
        _vertical(cell, "met2", pad.center().x, pad.bottom - 0.18, inp_y + TRACK / 2)
    _horizontal(cell, "met2", inp_y, gap_x - TRACK / 2, inp_x + TRACK / 2)
    pad = b_upper["g"]
    dv.rect(cell, "met1", pad.left, inn_y - 0.15, pad.right, pad.top)
    pad = b_lower["g"]
    dv.rect(cell, "met1", pad.left, pad.bottom, pad.right, inn_y + 0.15)
    _horizontal(cell, "met1", inn_y, gap_x - TRACK / 2, inn_x + TRACK / 2, 0.3)
    _stack(cell, inn_x, inn_y)
    _vertical(cell, "met2", inp_x, inp_y - TRACK / 2, height)
    _vertical(cell, "met2", inn_x, inn_y - TRACK / 2, height)
    _port(cell, "inp", inp_x, height - PORT / 2)
    _port(cell, "inn", inn_x, height - PORT / 2)

    # terminations above the pair, pins at their lower heads, centre tap across the upper heads
    w, l = SIZES["xrt"]
    shape = dv.probe(dv.res_generic_po, w, l)
    termination_x = strip_right - 0.6 - 2 * shape.bbox.width() - 0.6
    termination_y = inp_y + TRACK / 2 + 0.6
    plus = dv.res_generic_po(cell, termination_x, termination_y, w, l)
    minus = dv.res_generic_po(cell, plus.bbox.right + 0.6, termination_y, w, l)
    dv.rect(cell, "met1", plus["b"].left, plus["b"].bottom, minus["b"].right, plus["b"].top)
    head = plus["a"]
    dv.via_stack(cell, head)
    _horizontal(cell, "met2", head.center().y, head.left, inp_x + TRACK / 2)
    head = minus["a"]
    _horizontal(cell, "met1", head.center().y, head.left, inn_x + TRACK / 2, head.height())
    _stack(cell, inn_x, head.center().y, TRACK, head.height())

    # supplies
    dv.rect(cell, "met1", 0, 0, width, RAIL)
    dv.rect(cell, "met1", 0, height - RAIL, width, height)
    dv.label(cell, "vss", width / 2, RAIL / 2)
    dv.label(cell, "vdd", width / 2, height - RAIL / 2)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parent.parent / "build" / "layout" / "input_buffer.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    main()
