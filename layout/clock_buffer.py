from pathlib import Path

import klayout.db as db

import devices as dv

# sizes of circuits/clock_buffer.sp: w, l, nf for transistors and w, l for resistors
SIZES = {
    "xm1": (48, 0.15, 8),
    "xm2": (48, 0.15, 8),
    "xm3": (144, 0.5, 36),
    "xm4": (20, 0.15, 4),
    "xm5": (20, 0.15, 4),
    "xm6": (400, 0.5, 100),
    "xm7": (12, 0.5, 3),
    "xr1": (2, 2),
    "xr2": (2, 2),
    "xr3": (1.41, 1.69),
    "xr4": (1.41, 1.69),
    "xr5": (5.73, 1.885),
    "xr6": (2.85, 0.54),
    "xr7": (2.85, 0.54),
}
TAIL_ROWS = 2
WIDE = 1.0
TRACK = 0.5
RAIL = 2.8
MARGIN = 1.125


def _vertical(cell, layer, x, y1, y2, width=TRACK):
    return dv.rect(cell, layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def _horizontal(cell, layer, y, x1, x2, width=TRACK):
    return dv.rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def _stack(cell, x, y, width=TRACK, height=TRACK):
    return dv.via_stack(cell, db.DBox(x - width / 2, y - height / 2, x + width / 2, y + height / 2), "met1", "met2")


def _port(cell, name, box):
    dv.rect(cell, "met2", box.left, box.bottom, box.right, box.top)
    dv.label(cell, name, box.center().x, box.center().y, "met2")


def draw(layout, taps=None):
    """Draw the clock buffer into a layout and return its cell, origin at the lower left corner; taps, if given, collects (rail, x, device)."""
    cell = layout.create_cell("clock_buffer")

    def tap(rail, x, device):
        if taps is not None:
            taps.append((rail, x, device))

    # the vss rail covers the ring's lower side
    x0 = MARGIN
    y0 = MARGIN + RAIL - 1.5

    # tail rows: stage 1 tail and bias diode, then the stage 2 tail
    w, l, nf = SIZES["xm3"]
    tail1 = dv.transistor_row(cell, x0, y0, w, l, nf, dummies=1)
    w, l, nf = SIZES["xm7"]
    shape = dv.probe(dv.transistor_row, w, l, nf)
    diode = dv.transistor_row(cell, tail1.bbox.right + 0.6, tail1["s"].bottom - shape["s"].bottom, w, l, nf)
    w, l, nf = SIZES["xm6"]
    tail2 = []
    y = tail1.bbox.top + 0.8
    for _ in range(TAIL_ROWS):
        row = dv.transistor_row(cell, x0, y, w / TAIL_ROWS, l, nf // TAIL_ROWS, dummies=1, bus=WIDE)
        tail2.append(row)
        y = row.bbox.top + 0.8

    # a tap bar across the block keeps the tails and pairs within latch-up distance of a tap
    tap_y = y - 0.1
    y = tap_y + TRACK + 0.8

    # latch buses, latchp above latchn
    latchn_y = y + WIDE / 2
    latchp_y = latchn_y + WIDE + 0.6
    y = latchp_y + WIDE / 2 + 0.8

    # channel for clk_p and the stage 1 outputs, from the top: clk_p, convn, convp
    convp_y = y + TRACK / 2
    convn_y = convp_y + 1.0
    clock_y = convn_y + 1.0
    y = clock_y + TRACK / 2 + 0.8

    # loads of stage 1 at the left: the output tracks run under their bottom heads
    loads1_x = x0 + 0.5
    w, l = SIZES["xr3"]
    loads1_shape = dv.probe(dv.res_high_po, w, l, count=2)
    convp_x = loads1_x + loads1_shape["a0"].center().x
    convn_x = loads1_x + loads1_shape["a1"].center().x

    # pair band: termination, stage 1 pair, stage 2 pair
    pair_y = y
    w, l = SIZES["xr1"]
    termination_x = x0 + 4.6
    clock_p = dv.res_generic_po(cell, termination_x, pair_y, w, l)
    clock_n = dv.res_generic_po(cell, clock_p.bbox.right + 0.6, pair_y, w, l)
    clock_p_x = clock_p["a"].center().x
    clock_n_x = clock_n["a"].center().x

    # pattern letter a takes the inner drain bus and the right gate pad
    w, l, nf = SIZES["xm1"]
    pair1 = dv.transistor_row(cell, clock_n.bbox.right + 0.8, pair_y, w, l, nf, dummies=1, pattern="abbaabba")
    w, l, nf = SIZES["xm4"]
    pair2 = dv.transistor_row(cell, pair1.bbox.right + 3.0, pair_y, w, l, nf, dummies=1, pattern="abba", bus=WIDE)

    # resistor band
    y = max(pair1.bbox.top, pair2.bbox.top) + 1.0
    w, l = SIZES["xr3"]
    loads1 = dv.res_high_po(cell, loads1_x, y, w, l, count=2)
    w, l = SIZES["xr6"]
    latchn_strap_x = pair2.bbox.left - 1.2
    latchp_strap_x = pair2.bbox.right + 1.2
    loads2 = dv.res_high_po(cell, pair2.bbox.left - 2.5, y, w, l, count=2)
    w, l = SIZES["xr5"]
    shape = dv.probe(dv.res_high_po, w, l)
    # the level shift is longer than the loads, so its lower head reaches down beside the pair and
    # must clear the latchp strap
    shift_x = max(loads2.bbox.right + 1.3, latchp_strap_x + WIDE / 2 + 1.0)
    shift = dv.res_high_po(cell, shift_x, loads2["b1"].bottom - shape["b"].bottom, w, l)

    # outline
    right = max(diode.bbox.right, tail2[-1].bbox.right, shift.bbox.right, latchp_strap_x + WIDE / 2) + 1.5
    area = db.DBox(x0, y0, right, max(loads1.bbox.top, shift.bbox.top) + 0.3)
    ring = dv.tap_ring(cell, area)
    width = ring.bbox.right
    height = area.top + 1.3 + RAIL
    ring_left = ring["left"].right
    ring_right = ring["right"].left
    dv.tap_bar(cell, db.DBox(ring_left, tap_y, ring_right, tap_y + TRACK))

    # supplies
    vss = dv.rect(cell, "met1", 0, 0, width, RAIL)
    vdd = dv.rect(cell, "met1", 0, height - RAIL, width, height)
    dv.label(cell, "vss", width / 2, RAIL / 2)
    dv.label(cell, "vdd", width / 2, height - RAIL / 2)
    for row in [tail1, *tail2]:
        dv.rect(cell, "met1", ring_left, row["s"].bottom, row["s"].left, row["s"].top)
    for row in [diode, *tail2]:
        dv.rect(cell, "met1", row["s"].right, row["s"].bottom, ring_right, row["s"].top)
    tap("vss", ring["left"].center().x, "stage1_tail")
    tap("vss", ring["left"].center().x, "stage2_tail_half")
    tap("vss", ring["right"].center().x, "stage2_tail_half")
    tap("vss", ring["right"].center().x, "diode")

    # bias: xm3 gate to the diode drain, diode gate to its drain, xm6 gates to a trunk
    dv.rect(cell, "met1", tail1["g"].left, tail1["g"].bottom, diode["d"].left + 0.2, tail1["g"].top)
    dv.rect(cell, "met1", diode["d"].right - 0.2, diode["g"].bottom, diode["g"].right, diode["g"].top)
    trunk_x = max(diode["g"].right, tail2[-1]["g"].right) + 0.6
    for row in [diode, *tail2]:
        pad = row["g"]
        dv.rect(cell, "met1", pad.left, pad.top - TRACK, trunk_x + TRACK / 2, pad.top)
        _stack(cell, trunk_x, pad.top - TRACK / 2)
    _vertical(cell, "met2", trunk_x, 0, tail2[-1]["g"].top)
    _port(cell, "ibias", db.DBox(trunk_x - 0.3, 0, trunk_x + 0.3, 0.6))

    # tails to the pairs
    tail1_x = pair1["s"].center().x
    _vertical(cell, "met2", tail1_x, tail1["d"].bottom, pair1["s"].top, 0.8)
    _stack(cell, tail1_x, tail1["d"].center().y, 0.8, tail1["d"].height())
    _stack(cell, tail1_x, pair1["s"].center().y, 0.8, pair1["s"].height())
    for fraction in (0.25, 0.75):
        x = pair2["s"].left + fraction * pair2["s"].width()
        _vertical(cell, "met2", x, tail2[0]["d"].bottom, pair2["s"].top, WIDE)
        for bus in [row["d"] for row in tail2] + [pair2["s"]]:
            _stack(cell, x, bus.center().y, WIDE, bus.height())

    # latch buses, with a port at each end on met2
    for name, y in (("latchn", latchn_y), ("latchp", latchp_y)):
        _horizontal(cell, "met1", y, ring_left + 0.2, ring_right - 0.2, WIDE)
        for x in (ring_left + 0.6, ring_right - 0.6):
            _stack(cell, x, y, 0.8, WIDE)
        _horizontal(cell, "met2", y, 0, ring_left + 1.0, WIDE)
        _horizontal(cell, "met2", y, ring_right - 1.0, width, WIDE)
        _port(cell, name, db.DBox(0, y - 0.4, 0.8, y + 0.4))
        _port(cell, name, db.DBox(width - 0.8, y - 0.4, width, y + 0.4))

    # stage 2 outputs: latchn leaves the inner bus on the left, latchp the outer bus on the right
    inner, outer = pair2["da"], pair2["db"]
    dv.rect(cell, "met1", latchn_strap_x - WIDE / 2, inner.bottom, inner.left, inner.top)
    dv.rect(cell, "met1", outer.right, outer.bottom, latchp_strap_x + WIDE / 2, outer.top)
    _vertical(cell, "met2", latchn_strap_x, latchn_y - WIDE / 2, inner.top, WIDE)
    _stack(cell, latchn_strap_x, inner.center().y, WIDE, inner.height())
    _stack(cell, latchn_strap_x, latchn_y, WIDE, WIDE)
    _vertical(cell, "met2", latchp_strap_x, latchp_y - WIDE / 2, outer.top, WIDE)
    _stack(cell, latchp_strap_x, outer.center().y, WIDE, outer.height())
    _stack(cell, latchp_strap_x, latchp_y, WIDE, WIDE)
    _vertical(cell, "met1", latchn_strap_x, inner.top, loads2["a0"].bottom + 0.5, WIDE)
    dv.rect(cell, "met1", loads2["a1"].left + 0.3, outer.top - 0.1, loads2["a1"].right - 0.3, loads2["a1"].bottom + 0.5)

    # shift node across the stage 2 loads and the level-shift resistor
    dv.rect(cell, "met1", loads2["b0"].left, loads2["b0"].bottom, shift["b"].right, loads2["b0"].top)

    # supply straps to vdd on met2
    for head, device in ((loads1["b0"], "stage1_load p"), (loads1["b1"], "stage1_load n"), (shift["a"], "shift")):
        tap("vdd", head.center().x, device)
        strap = head.width() - 0.4
        _vertical(cell, "met2", head.center().x, head.center().y, height, strap)
        _stack(cell, head.center().x, head.center().y, strap, head.height() - 0.2)
        _stack(cell, head.center().x, vdd.center().y, strap, RAIL - 0.2)

    # stage 1 outputs: down to ports, through the channel to the stage 2 gates
    tracks = {"convp": (convp_x, pair1["db"], convp_y, pair2["ga"]), "convn": (convn_x, pair1["da"], convn_y, pair2["gb"])}
    for name, (x, drain, y, gate) in tracks.items():
        _vertical(cell, "met2", x, 0, loads1["a0"].center().y)
        _stack(cell, x, loads1["a0"].center().y, TRACK, 1.0)
        dv.rect(cell, "met1", x - TRACK / 2, drain.bottom, drain.left, drain.top)
        _stack(cell, x, drain.center().y, TRACK, drain.height())
        _horizontal(cell, "met1", y, x - TRACK / 2, gate.center().x + TRACK / 2)
        _stack(cell, x, y)
        _gate(cell, gate, y)
        _port(cell, name, db.DBox(x - 0.3, 0, x + 0.3, 0.6))

    # clock inputs: termination heads, then the stage 1 gates
    dv.rect(cell, "met1", clock_p["b"].left, clock_p["b"].bottom, clock_n["b"].right, clock_p["b"].top)
    for name, x, resistor in (("clk_p", clock_p_x, clock_p), ("clk_n", clock_n_x, clock_n)):
        head = resistor["a"]
        _vertical(cell, "met2", x, 0, head.center().y)
        _stack(cell, x, head.center().y, TRACK, head.height())
        _port(cell, name, db.DBox(x - 0.3, 0, x + 0.3, 0.6))
    _horizontal(cell, "met1", clock_y, clock_p_x - TRACK / 2, pair1["ga"].center().x + TRACK / 2)
    _stack(cell, clock_p_x, clock_y)
    _gate(cell, pair1["ga"], clock_y)
    gate = pair1["gb"]
    dv.rect(cell, "met1", clock_n["a"].right - 0.1, gate.top - TRACK, gate.left + 0.1, gate.top)

    return cell


def _gate(cell, pad, y):
    # a gate pad reached on met2 from a channel track below it
    x = pad.center().x
    dv.rect(cell, "met1", pad.left, pad.top - TRACK, pad.right, pad.top)
    _vertical(cell, "met2", x, y - TRACK / 2, pad.top)
    _stack(cell, x, y)
    _stack(cell, x, pad.top - TRACK / 2)


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parent.parent / "build" / "layout" / "clock_buffer.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
