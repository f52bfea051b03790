import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dev  # noqa: E402

# schematic sizes (w and l in um) and the fingers drawn for each device
SIZES = {
    "xm1": (16, 0.15, 4),
    "xm2": (16, 0.15, 4),
    "xm3": (16, 0.3, 4),
    "xm4": (16, 0.3, 4),
    "xm5": (14, 0.15, 2),
    "xm6": (14, 0.15, 2),
    "xm7": (288, 0.5, 72),
    "xm8": (8, 0.15, 2),
    "xm9": (8, 0.15, 2),
    "xm10": (6, 0.15, 2),
    "xm11": (6, 0.15, 2),
    "xm12": (10, 0.15, 2),
    "xm13": (10, 0.15, 2),
    "xm14": (192, 0.5, 48),
    "xm15": (24, 0.5, 6),
    "xm16": (4, 0.15, 1),
    "xm17": (4, 0.15, 1),
}
RESISTORS = {
    "xr1": (2.85, 4.59),
    "xr2": (2.85, 4.59),
    "xr3": (1.41, 3.135),
    "xr4": (1.41, 3.135),
}

# tail rows from the bottom up, the same number of fingers in each
TAIL_ROWS = ["xm7", "xm14", "xm7", "xm14", "xm7"]
TAIL_FINGERS = 24

TRACK = 0.28
ROW_GAP = 0.5
TAIL_GAP = 0.3
PAD_GAP = 0.3
CENTRE_GAP = 0.6
LOADS_GAP = 0.35
SLAVE_GAP = 0.75
RAIL = 2.8


def sizes(first, second=None):
    if second is not None and SIZES[second] != SIZES[first]:
        raise ValueError(f"{first} and {second} must match")
    return SIZES[first]


def pair(cell, x, y, first, second, pattern):
    w, l, nf = sizes(first, second)
    return dev.transistor_row(cell, x, y, w, l, nf, dummies=1, pattern=pattern)


def single(cell, x, y, name, dummies=0, fingers=None):
    w, l, nf = SIZES[name]
    fingers = fingers or nf
    return dev.transistor_row(cell, x, y, w * fingers / nf, l, fingers, dummies=dummies)


def loads(cell, x, y, first, second):
    w, l = RESISTORS[first]
    if RESISTORS[second] != (w, l):
        raise ValueError(f"{first} and {second} must match")
    return dev.res_high_po(cell, x, y, w, l, count=2)


def box(cell, layer, left, bottom, right, top):
    return dev.rect(cell, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def via(cell, x, y):
    # met1 landing wide along x (buses and lines), met2 landing tall along y (tracks)
    dev.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    dev.rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    dev.rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def track(cell, x, low, high, width=TRACK):
    return box(cell, "met2", x - width / 2, low - 0.16, x + width / 2, high + 0.16)


def line(cell, left, right, y, height=0.3):
    return box(cell, "met1", left, y - height / 2, right, y + height / 2)


def pad_via(cell, pad):
    # a gate pad is too short for a via: grow it downwards, where the row leaves room
    grown = dev.rect(cell, "met1", pad.left, pad.bottom - 0.18, pad.right, pad.top)
    dev.via_stack(cell, grown, "met1", "met2")
    return grown


def jog(cell, x, pad):
    # met2 from a track at x across to a gate pad at the same height
    grown = pad_via(cell, pad)
    box(cell, "met2", x - TRACK / 2 if x < grown.left else x + TRACK / 2, grown.bottom,
        grown.right if x < grown.left else grown.left, grown.top)
    return grown


def mirrored(cell, x, y, draw, *args, **kwargs):
    # a device flipped left to right with its box at (x, y), so that its gate pad is on the left
    layout = cell.layout()
    scratch = layout.create_cell("mirror_scratch")
    device = draw(scratch, 0, 0, *args, **kwargs)
    flip = db.DTrans(db.DTrans.M90, db.DVector(x + device.bbox.width(), y))
    for index in layout.layer_indexes():
        for shape in scratch.shapes(index).each():
            cell.shapes(index).insert(shape.dbox.transformed(flip))
    layout.delete_cell(scratch.cell_index())
    return dev.Device(
        device.bbox.transformed(flip),
        {name: area.transformed(flip) for name, area in device.terminals.items()},
        [(area.transformed(flip), name) for area, name in device.fingers],
        [(area.transformed(flip), name) for area, name in device.columns],
    )


def centre(area):
    return area.center().y


def draw(layout, name="comparator", taps=None):
    cell = layout.create_cell(name)

    def tap(rail, x, device):
        if taps is not None:
            taps.append((rail, x, device))

    # plan from probes
    abba = dev.probe(pair, "xm1", "xm2", "abba")
    cross_probe = dev.probe(pair, "xm3", "xm4", "abba")
    clock_pair = dev.probe(pair, "xm5", "xm6", "ab")
    slave_cross_probe = dev.probe(pair, "xm11", "xm10", "ab")
    slave_input = dev.probe(single, "xm8")
    kick = dev.probe(single, "xm16")
    diode_probe = dev.probe(single, "xm15", dummies=1)

    # tail rows, inside the ring's gap, tap and implant, with the ring's lower side under the vss rail
    left = 0.5 + 0.5 + 0.125
    y = left + RAIL - 1.5
    tails = []
    for name in TAIL_ROWS:
        tails.append((name, single(cell, left, y, name, dummies=1, fingers=TAIL_FINGERS)))
        y = tails[-1][1].bbox.top + TAIL_GAP
    for name in set(TAIL_ROWS):
        if TAIL_ROWS.count(name) * TAIL_FINGERS != SIZES[name][2]:
            raise ValueError(f"tail rows do not add up to {name}")
    tails_top = tails[-1][1].bbox.top

    # clock channel above the tails
    clkp_y = tails_top + 0.4
    clkn_y = tails_top + 1.2
    rows_y = tails_top + 1.5

    # master column: clock pair, cross pair, input pair
    master_left = left + 0.8
    master_centre = master_left + max(abba.bbox.width(), cross_probe.bbox.width()) / 2
    clock = pair(cell, master_centre - clock_pair.bbox.width() / 2, rows_y, "xm5", "xm6", "ab")
    # The cross pair's lower gate bar runs under its source bus. With xm4 there, mastern carries the extra
    # coupling to sourcecross, which cancels most of the other unequal couplings of the master nodes
    # (extracted offset 0.3 mV at tt against 1.5 mV with xm3 there).
    cross = pair(cell, master_centre - cross_probe.bbox.width() / 2, clock.bbox.top + ROW_GAP, "xm3", "xm4", "abba")
    inputs = pair(cell, master_centre - abba.bbox.width() / 2, cross.bbox.top + ROW_GAP, "xm1", "xm2", "abba")

    # Slave input row xm9 xm17 | xm16 xm8, the right half mirrored. Every gate bar lies under its own
    # drain bus and the two pads of each master node face each other, so that each master node couples
    # equally to outp and outn and the kickback devices keep cancelling as simulated.
    slave_in_y = inputs.bbox.top + SLAVE_GAP
    half = slave_input.bbox.width() + PAD_GAP + kick.bbox.width()
    in9 = single(cell, master_centre - CENTRE_GAP / 2 - half, slave_in_y, "xm9")
    kick_n = mirrored(cell, in9.bbox.right + PAD_GAP, slave_in_y, single, "xm17")
    kick_p = single(cell, master_centre + CENTRE_GAP / 2, slave_in_y, "xm16")
    in8 = mirrored(cell, kick_p.bbox.right + PAD_GAP, slave_in_y, single, "xm8")
    slave_in_top = max(device.bbox.top for device in (in9, kick_n, kick_p, in8))
    outn_y = slave_in_top + 0.35
    outp_y = outn_y + 0.5
    loads_y = outp_y + LOADS_GAP
    master_loads = dev.probe(loads, "xr1", "xr2")
    r_master = loads(cell, master_centre - master_loads.bbox.width() / 2, loads_y, "xr2", "xr1")

    # slave column: loads, cross pair and clock pair, with the bias diode beside it
    x_mastern = (in9.bbox.right + kick_n.bbox.left) / 2
    x_masterp = (kick_p.bbox.right + in8.bbox.left) / 2
    x_inn = min(in9.bbox.left, inputs.bbox.left) - 0.35
    x_inp = max(in8.bbox.right, inputs.bbox.right) + 0.35
    slave_left = x_inp + TRACK / 2 + 0.3
    slave_centre = slave_left + slave_cross_probe.bbox.width() / 2
    slave_loads = dev.probe(loads, "xr3", "xr4")
    r_slave = loads(cell, slave_centre - slave_loads.bbox.width() / 2, loads_y, "xr3", "xr4")
    x_outp = slave_centre - (x_masterp - x_mastern) / 2
    x_outn = slave_centre + (x_masterp - x_mastern) / 2
    # the slave clock pair sits right of centre so that its pads clear the output tracks
    slave_clock = pair(cell, x_outn + TRACK / 2 + 0.2 - clock_pair["ga"].left, rows_y, "xm12", "xm13", "ab")
    slave_cross = pair(cell, slave_left, slave_clock.bbox.top + ROW_GAP, "xm11", "xm10", "ab")
    diode = single(cell, tails[0][1].bbox.right - diode_probe.bbox.width(),
                   slave_in_y - 0.85 - diode_probe.bbox.height(), "xm15", dummies=1)

    x_source = master_centre
    x_slave_source = slave_centre
    x_bias = tails[0][1]["g"].center().x

    # master nodes: loads, slave gates, input drains, cross drains and gates
    for x, head in ((x_mastern, r_master["a0"]), (x_masterp, r_master["a1"])):
        line(cell, x, head.center().x, centre(head), height=0.5)
        via(cell, x, centre(head))
    track(cell, x_mastern, cross["gb"].bottom - 0.18, centre(r_master["a0"]))
    track(cell, x_masterp, cross["ga"].bottom - 0.18, centre(r_master["a1"]))
    for first, second in ((in9, kick_n), (kick_p, in8)):
        near, far = pad_via(cell, first["g"]), pad_via(cell, second["g"])
        box(cell, "met2", near.left, near.bottom, far.right, far.top)
    via(cell, x_masterp, centre(inputs["db"]))
    via(cell, x_mastern, centre(inputs["da"]))
    via(cell, x_mastern, centre(cross["da"]))
    via(cell, x_masterp, centre(cross["db"]))
    jog(cell, x_mastern, cross["gb"])
    jog(cell, x_masterp, cross["ga"])

    # inputs from the top edge
    inn_pad = jog(cell, x_inn, inputs["gb"])
    inp_pad = jog(cell, x_inp, inputs["ga"])

    # master sources and tail
    via(cell, x_source, centre(inputs["s"]))
    via(cell, x_source, centre(clock["da"]))
    track(cell, x_source, centre(clock["da"]), centre(inputs["s"]))
    box(cell, "met1", master_centre - 1.35, clock["db"].bottom, master_centre + 1.35, cross["s"].top)
    via(cell, x_source, centre(clock["s"]))

    # kickback devices: source column up to the drain bus
    for device in (kick_p, kick_n):
        column = next(area for area, net in device.columns if net == "s")
        box(cell, "met1", column.left, column.top, column.right, device["d"].bottom)

    # slave outputs: outn on the lower line, outp on the upper one, both across both master tracks
    line_left = in9.bbox.left
    line(cell, line_left, x_outn + 0.3, outn_y)
    line(cell, line_left, x_outp + 0.3, outp_y)
    for device in (kick_n, in8):
        box(cell, "met1", device["d"].left, device["d"].top, device["d"].right, outn_y)
    for device in (in9, kick_p):
        x = device["d"].center().x
        via(cell, x, centre(device["d"]))
        via(cell, x, outp_y)
        track(cell, x, centre(device["d"]), outp_y)

    for x, head in ((x_outp, r_slave["a0"]), (x_outn, r_slave["a1"])):
        line(cell, x, head.center().x, centre(head), height=0.5)
        via(cell, x, centre(head))
    via(cell, x_outp, outp_y)
    via(cell, x_outn, outn_y)
    # the two-finger cross pair is narrower than the track spacing, so its drain buses reach out to the tracks
    da, db_ = slave_cross["da"], slave_cross["db"]
    box(cell, "met1", min(da.left, x_outp - 0.16), da.bottom, da.right, da.top)
    box(cell, "met1", db_.left, db_.bottom, max(db_.right, x_outn + 0.16), db_.top)
    via(cell, x_outp, centre(da))
    via(cell, x_outn, centre(db_))
    jog(cell, x_outp, slave_cross["gb"])
    jog(cell, x_outn, slave_cross["ga"])

    # slave sources: slavein below the slave input row, slavecross by a bridge
    slavein_y = slave_in_y - 0.3
    line(cell, in9["s"].left, x_slave_source + 0.3, slavein_y)
    for device in (in9, in8):
        box(cell, "met1", device["s"].left, slavein_y, device["s"].right, device["s"].top)
    via(cell, x_slave_source, slavein_y)
    via(cell, x_slave_source, centre(slave_clock["da"]))
    track(cell, x_slave_source, centre(slave_clock["da"]), slavein_y)
    box(cell, "met1", slave_centre - 0.8, slave_clock["db"].bottom, slave_centre + 1.4, slave_cross["s"].top)
    via(cell, x_slave_source, centre(slave_clock["s"]))

    # tails
    for name, tail in tails:
        via(cell, x_source if name == "xm7" else x_slave_source, centre(tail["d"]))
        pad_via(cell, tail["g"])
    low_master = min(centre(tail["d"]) for name, tail in tails if name == "xm7")
    low_slave = min(centre(tail["d"]) for name, tail in tails if name == "xm14")
    track(cell, x_source, low_master, centre(clock["s"]), width=0.7)
    track(cell, x_slave_source, low_slave, centre(slave_clock["s"]), width=0.7)

    # bias diode: drain to gate
    diode_pad = pad_via(cell, diode["g"])
    box(cell, "met1", diode["d"].right - 0.1, diode["g"].bottom, diode_pad.left + 0.1, diode["g"].top)

    # clock pads down to the channel
    for pad, y in ((clock["gb"], clkn_y), (clock["ga"], clkp_y), (slave_clock["gb"], clkp_y), (slave_clock["ga"], clkn_y)):
        grown = pad_via(cell, pad)
        box(cell, "met2", grown.left, y - 0.16, grown.right, grown.top)
        via(cell, grown.center().x, y)
    line(cell, left, slave_clock["gb"].right + 0.1, clkp_y)
    line(cell, left, slave_clock["ga"].right + 0.1, clkn_y)

    # substrate ring and rails
    ring = dev.tap_ring(cell, cell.dbbox())
    width = ring.bbox.right
    top = ring.bbox.top + 0.2 + RAIL
    vss = box(cell, "met1", 0, 0, width, RAIL)
    vdd = box(cell, "met1", 0, top - RAIL, width, top)
    dev.label(cell, "vss", vss.center().x, vss.center().y)
    dev.label(cell, "vdd", vdd.center().x, vdd.center().y)
    # tail sources reach the ring on both sides, which halves their rise along the ring
    for name, tail in tails:
        box(cell, "met1", ring["left"].left, tail["s"].bottom, ring["right"].right, tail["s"].top)
    box(cell, "met1", diode["s"].left, diode["s"].bottom, ring["right"].right, diode["s"].top)
    tap("vss", ring["left"].center().x, "tails half")
    tap("vss", ring["right"].center().x, "tails half")
    tap("vss", ring["right"].center().x, "diode")

    # loads to vdd
    for head, device in ((r_master["b0"], "master_load n"), (r_master["b1"], "master_load p"),
                         (r_slave["b0"], "slave_load p"), (r_slave["b1"], "slave_load n")):
        tap("vdd", head.center().x, device)
        dev.via_stack(cell, head, "met1", "met2")
        box(cell, "met2", head.left, head.bottom, head.right, top)
        dev.via_stack(cell, db.DBox(head.left, vdd.bottom, head.right, vdd.top), "met1", "met2")

    # ports
    def port(text, x, y):
        box(cell, "met2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        dev.label(cell, text, x, y, "met2")

    port("inn", x_inn, top - 0.3)
    track(cell, x_inn, inn_pad.bottom + 0.16, top - 0.16)
    port("inp", x_inp, top - 0.3)
    track(cell, x_inp, inp_pad.bottom + 0.16, top - 0.16)
    for text, y in (("clkp", clkp_y), ("clkn", clkn_y)):
        port(text, 0.3, y)
        box(cell, "met2", 0.3, y - 0.3, left + 0.3, y + 0.3)
        via(cell, left + 0.15, y)
    for text, x, high in (
        ("outp", x_outp, centre(r_slave["a0"])),
        ("outn", x_outn, centre(r_slave["a1"])),
        ("ibias", x_bias, centre(diode_pad)),
    ):
        port(text, x, 0.3)
        track(cell, x, 0.16, high)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parents[1] / "build" / "layout" / "comparator.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(target)
