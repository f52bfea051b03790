import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

# sizes of circuits/cml_to_cmos.sp: w, l, nf
SIZES = {
    "xm1": (32, 0.5, 8),
    "xm2": (160, 0.5, 40),
    "xm3": (3, 0.15, 1),
    "xm4": (3, 0.15, 1),
    "xm5": (12, 0.35, 3),
    "xm6": (12, 0.35, 3),
    "xm7": (1, 0.15, 1),
    "xm8": (7, 0.15, 2),
    "xm9": (4, 0.15, 2),
    "xm10": (8, 0.15, 4),
}
# pfets, true for the lvt ones
PFETS = {"xm5": True, "xm6": True, "xm8": False, "xm10": False}

# tail and diode split over two rows, each row holding its share of both
TAIL_ROWS = 2
RAIL = 2.8
TRACK = 0.3
RING_GAP = 0.3
# Narrow buses keep each drain bus clear of the gate bar beside it. The gaps keep facing gate bars
# and their npc apart.
BUS = 0.2
BAR_GAP = 0.31
BAND_GAP = 0.98
TAIL_STRAPS = 2
INPUT_GAP = 0.9
MIRROR_GAP = 1.0
INPUT_TRACK = 0.2
OUT_TRACK = 0.2
PORT = 0.8

TURNS = {"r0": db.DTrans.R0, "m90": db.DTrans.M90, "m0": db.DTrans.M0, "r180": db.DTrans.R180}


def light_columns(scratch, device, nets):
    # Columns of the named nets keep met1 and mcon only next to their bus and carry the current on li1.
    # Full met1 columns couple 0.5 fF a 4 um finger to their neighbours, too much for the slow nodes.
    layout = scratch.layout()
    met1 = scratch.shapes(layout.layer(*dev.LAYERS["met1"]))
    mcon = scratch.shapes(layout.layer(*dev.LAYERS["mcon"]))
    for column, net in device.columns:
        if net not in nets:
            continue
        cuts = [shape for shape in mcon.each() if column.contains(shape.dbox.center())]
        if net == "d":
            kept = max(cuts, key=lambda shape: shape.dbox.bottom).dbox
            stub = db.DBox(column.left, dev.snap(kept.bottom - 0.06), column.right, column.top)
        else:
            kept = min(cuts, key=lambda shape: shape.dbox.bottom).dbox
            stub = db.DBox(column.left, column.bottom, column.right, dev.snap(kept.top + 0.06))
        for shape in cuts:
            if shape.dbox != kept:
                mcon.erase(shape)
        for shape in list(met1.each()):
            if shape.dbox == column:
                met1.erase(shape)
        met1.insert(stub)


def placed(cell, x, y, turn, name, fingers=None, dummies=0):
    """A transistor row of one device, turned as named, with its box's lower left corner at (x, y)."""
    w, l, nf = SIZES[name]
    fingers = fingers or nf
    layout = cell.layout()
    scratch = layout.create_cell("placed_scratch")
    device = dev.transistor_row(scratch, 0, 0, w * fingers / nf, l, fingers, dummies=dummies, bus=BUS,
                                lvt=PFETS.get(name, False), p=name in PFETS)
    if name == "xm2":
        light_columns(scratch, device, ("d",))
    elif name != "xm1":
        light_columns(scratch, device, ("d", "s"))
    turned = device.bbox.transformed(db.DTrans(TURNS[turn], db.DVector()))
    move = db.DTrans(TURNS[turn], db.DVector(dev.snap(x - turned.left), dev.snap(y - turned.bottom)))
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape.dbox.transformed(move))
    layout.delete_cell(scratch.cell_index())
    return dev.Device(
        device.bbox.transformed(move),
        {key: area.transformed(move) for key, area in device.terminals.items()},
        [(area.transformed(move), key) for area, key in device.fingers],
        [(area.transformed(move), key) for area, key in device.columns],
    )


def probe(turn, name, fingers=None, dummies=0):
    layout = db.Layout()
    layout.dbu = 0.001
    return placed(layout.create_cell("probe"), 0, 0, turn, name, fingers, dummies)


def box(cell, layer, left, bottom, right, top):
    return dev.rect(cell, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def stack(cell, x, y, width=TRACK + 0.1, height=TRACK + 0.1):
    return dev.via_stack(cell, db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2), "met1", "met2")


def track(cell, x, low, high, width=TRACK):
    return box(cell, "met2", x - width / 2, low, x + width / 2, high)


def strap(cell, x, low, high, width=TRACK):
    return box(cell, "met1", x - width / 2, low, x + width / 2, high)


def port(cell, name, x, y):
    area = box(cell, "met2", x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)
    dev.label(cell, name, x, y, "met2")
    return area


def centre(area):
    return area.center().y


def join(cell, bus, pad):
    # a drain bus across to the gate pad of the next stage, which sits beyond its row's end
    box(cell, "met1", bus.right - 0.1, bus.bottom, pad.right, bus.top)
    box(cell, "met1", pad.left, min(bus.bottom, pad.bottom), pad.right, max(bus.top, pad.top))


def draw(layout):
    """Draw the converter into a layout and return its cell, origin at the lower left corner."""
    cell = layout.create_cell("cml_to_cmos")
    tail_fingers = SIZES["xm2"][2] // TAIL_ROWS
    diode_fingers = SIZES["xm1"][2] // TAIL_ROWS

    # tail rows: the lower one upright, the upper one flipped so that the drain buses face each other
    tail_probe = probe("r0", "xm2", tail_fingers, dummies=1)
    left = 0.125 + 0.5 + RING_GAP
    y = RAIL - BUS / 2 - (tail_probe["s"].bottom - tail_probe.bbox.bottom)
    diode_x = left + tail_probe.bbox.width() + RING_GAP
    rows = []
    for turns in (("r0", "m90"), ("m0", "r180")):
        tail = placed(cell, left, y, turns[0], "xm2", tail_fingers, dummies=1)
        shape = probe(turns[1], "xm1", diode_fingers)
        diode = placed(cell, diode_x, tail["d"].bottom - (shape["d"].bottom - shape.bbox.bottom), turns[1], "xm1", diode_fingers)
        rows.append((tail, diode))
        y = tail.bbox.top + BAR_GAP
    (lower_tail, lower_diode), (upper_tail, upper_diode) = rows

    # substrate ring: the lower side under the vss rail, the upper side a tap between the tails and the pair
    tails_box = db.DBox(left, lower_tail.bbox.bottom, lower_diode.bbox.right, upper_tail.bbox.top)
    ring = dev.tap_ring(cell, tails_box, gap=RING_GAP)
    width = dev.snap(ring.bbox.right)
    x_centre = dev.snap(width / 2)

    # Signal band: the nfet rows upright with their drain buses level, the pfet rows flipped with theirs
    # level above, so that each drain reaches the next stage by a short strap across the gap. The gain
    # and predrive nodes are slow, and every fF on either of them costs about 7 ps at ss_cold.
    pair_probe = probe("r0", "xm3")
    pair_pad = pair_probe["g"].center().x - pair_probe.bbox.left
    pair_y = ring["top"].top + 0.2
    m3 = placed(cell, x_centre - INPUT_GAP / 2 - pair_pad, pair_y, "r0", "xm3")
    m4 = placed(cell, x_centre + INPUT_GAP / 2 + pair_pad - pair_probe.bbox.width(), pair_y, "m90", "xm4")
    drain_top = m3["d"].top
    x = m4.bbox.right + 0.3
    n_rows = []
    for name in ("xm7", "xm9"):
        shape = probe("m90", name)
        device = placed(cell, x, drain_top - (shape["d"].top - shape.bbox.bottom), "m90", name)
        n_rows.append(device)
        x = device.bbox.right + 0.5
    m7, m9 = n_rows

    mirror_probe = probe("m0", "xm5")
    mirror_pad = mirror_probe["g"].center().x - mirror_probe.bbox.left
    drain_bottom = drain_top + BAND_GAP
    y = drain_bottom - (mirror_probe["d"].bottom - mirror_probe.bbox.bottom)
    m5 = placed(cell, x_centre - MIRROR_GAP / 2 - mirror_pad, y, "m0", "xm5")
    m6 = placed(cell, x_centre + MIRROR_GAP / 2 + mirror_pad - mirror_probe.bbox.width(), y, "r180", "xm6")
    x = m6.bbox.right + 0.2
    p_rows = []
    for name in ("xm8", "xm10"):
        shape = probe("r180", name)
        device = placed(cell, x, drain_bottom - (shape["d"].bottom - shape.bbox.bottom), "r180", name)
        p_rows.append(device)
        x = device.bbox.right + 0.2
    m8, m10 = p_rows
    p_devices = (m5, m6, m8, m10)

    vdd_bottom = dev.snap(m5["s"].bottom + 0.1)
    height = dev.snap(vdd_bottom + RAIL)

    # rails
    vss = box(cell, "met1", 0, 0, width, RAIL)
    vdd = box(cell, "met1", 0, height - RAIL, width, height)
    dev.label(cell, "vss", vss.center().x, vss.center().y)
    dev.label(cell, "vdd", vdd.center().x, vdd.center().y)

    # tail sources to the ring at both ends, the upper row also to the ring's upper side
    for tail, diode in rows:
        low, high = tail["s"].bottom, tail["s"].top
        box(cell, "met1", ring["left"].right, low, diode["s"].right, high)
        box(cell, "met1", tail["s"].right, low, ring["right"].left, high)
    box(cell, "met1", upper_tail["s"].left, upper_tail["s"].top, upper_diode["s"].right, ring["top"].bottom)

    # tail drain buses joined by straps across both gate bars, one of them under the tail track
    low, high = lower_tail["d"].bottom, upper_tail["d"].top
    span = lower_tail["d"]
    for index in range(TAIL_STRAPS):
        x = span.left + 0.15 + index * (span.width() - 0.3) / (TAIL_STRAPS - 1)
        strap(cell, x, low, high)
    strap(cell, x_centre, low, high, 0.6)

    # bias: diode drains, both gate pads of each row, and the port
    bias = box(cell, "met1", lower_tail["g"].left, lower_diode["d"].bottom, lower_diode["d"].right, upper_diode["d"].top)
    bias_x = dev.snap((lower_diode["d"].center().x + lower_diode["d"].right) / 2)
    stack(cell, bias_x, centre(bias), 0.6, 0.6)
    port(cell, "ibias", bias_x, centre(bias))

    # pair sources and the tail track
    pair_source = box(cell, "met1", m3["s"].left, m3["s"].bottom, m4["s"].right, m4["s"].top)
    landing = box(cell, "met1", x_centre - 0.3, pair_source.bottom, x_centre + 0.3, pair_source.bottom + 0.6)
    tail_y = (low + high) / 2
    stack(cell, x_centre, tail_y, 0.6, 0.6)
    stack(cell, x_centre, centre(landing), 0.6, 0.6)
    track(cell, x_centre, tail_y, centre(landing), 0.6)

    # supplies of the inverters
    for device in (m7, m9):
        box(cell, "met1", device["s"].left, ring["top"].top, device["s"].right, device["s"].bottom)
    for device in (m8, m10):
        box(cell, "met1", device["s"].left, device["s"].top, device["s"].right, vdd_bottom + 0.1)

    # mirror: m3 drain up to m5, m5 diode connection, both gate pads
    strap(cell, m3["d"].center().x, drain_top - 0.1, drain_bottom + 0.1)
    join(cell, m5["d"], m5["g"])
    box(cell, "met1", m5["g"].left, m5["g"].bottom, m6["g"].right, m5["g"].top)
    box(cell, "li1", m5["g"].left, m5["g"].bottom + 0.03, m6["g"].right, m5["g"].top - 0.03)

    # gain: m4 drain up to m6, both to the first inverter's gates
    strap(cell, m4["d"].center().x, drain_top - 0.1, drain_bottom + 0.1)
    join(cell, m4["d"], m7["g"])
    join(cell, m6["d"], m8["g"])

    # predrive: m7 and m8 drains to the second inverter's gates, joined across the gap at m9's pad
    join(cell, m7["d"], m9["g"])
    join(cell, m8["d"], m10["g"])
    low, high = max(m9["g"].left, m8["d"].left), min(m9["g"].right, m8["d"].right)
    if high - low < 0.14:
        raise ValueError("the predrive strap has no room between m9's pad and m8's drain bus")
    strap(cell, (low + high) / 2, m9["g"].bottom, drain_bottom + 0.1, min(TRACK, high - low))

    # output: m9 drain across to m10 beside its pad, then down between the tail and diode rows to the
    # port over the vss rail
    out_x = dev.snap((lower_tail.bbox.right + lower_diode.bbox.left) / 2)
    if out_x < m10["g"].right + 0.16 + TRACK / 2 or out_x > m10["d"].right - TRACK / 2:
        raise ValueError("the output strap misses the second inverter's drain bus")
    box(cell, "met1", m9["d"].right - 0.1, m9["d"].bottom, out_x + TRACK / 2, m9["d"].top)
    strap(cell, out_x, m9["d"].bottom, drain_bottom + 0.1)
    out_y = dev.snap(m9["d"].bottom + 0.2)
    stack(cell, out_x, out_y, TRACK + 0.1, 0.4)
    track(cell, out_x, PORT / 2, out_y, OUT_TRACK)
    port(cell, "out", out_x, PORT / 2)

    # inputs: gate pads grown downwards for a via, tracks between the mirror halves to the top edge
    for name, device, side in (("inp", m3, -1), ("inn", m4, 1)):
        pad = device["g"]
        dev.via_stack(cell, db.DBox(pad.left, pad.top - 0.41, pad.right, pad.top), "met1", "met2")
        x = pad.center().x
        track(cell, x, pad.top - 0.41, height - PORT / 2, INPUT_TRACK)
        port(cell, name, x_centre + side * 0.7, height - PORT / 2)

    # pfet well and its tap under the vdd rail
    well_left = m5.bbox.left
    well_right = max(device["s"].right for device in p_devices) + 0.21
    tap_bottom = m5["s"].bottom - 0.14 + 0.4
    tap = db.DBox(well_left + 0.18, tap_bottom, well_right - 0.18, tap_bottom + 0.5)
    dev.ntap_bar(cell, tap)
    dev.rect(cell, "nwell", well_left, drain_bottom + BUS + 0.14 - 0.18, well_right, tap.top + 0.18)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parents[1] / "build" / "layout" / "cml_to_cmos.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(target)


if __name__ == "__main__":
    main()
