import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv  # noqa: E402

# device sizes, as in circuits/preamp.sp
SIZES = {
    "pair": {"w": 24, "l": 0.5, "nf": 4},  # xma, xmb
    "tail": {"w": 48, "l": 0.5, "nf": 8},  # xmt
    "degeneration": {"w": 5.73, "l": 7.53},  # xrsa, xrsb
    "load": {"w": 5.73, "l": 13.49},  # xrl
    "gain": {"w": 40, "l": 0.5, "nf": 8},  # xmga, xmgb
    "gain_tail": {"w": 72, "l": 0.5, "nf": 12},  # xmgt
    "gain_load": {"w": 2.85, "l": 8.56},  # xrg
    "diode": {"w": 8, "l": 0.5, "nf": 2},  # xmd
}

# unit at each array position, so that the two units of a channel sit symmetrically about the centre
ORDER = [0, 2, 4, 6, 7, 5, 3, 1]

# gates of xma and xmb in each unit
GATES = {
    0: ("ip", "in"),
    1: ("ip", "in"),
    2: ("ip", "in"),
    3: ("qp", "qn"),
    4: ("qp", "qn"),
    5: ("qp", "qn"),
    6: ("qp", "qn"),
    7: ("in", "ip"),
}

# shared loads from left to right, with a dummy at each end
LOADS = ["s0p", "s0n", "s1n", "s1p", "s2p", "s2n", "s3n", "s3p"]

# Sum tracks from the top of the channel down, each channel's pair between two vss shields. The left
# gate of each gain stage drops to its track on met2, so that track must be the lowest sum track still
# running where the drop is, and the shields below it stop short of the drop.
SUM_TRACKS = ["s0n", "s0p", "s1n", "s1p", "s3n", "s3p", "s2n", "s2p"]

# input tracks from the top down and the block side that feeds each; a lower track reaches further out
INPUT_TRACKS = [("qp", "right"), ("in", "left"), ("qn", "right"), ("ip", "left")]

RAIL = 2.8
TRACK = 0.3
PITCH = 1.0
WIRE = 0.4
STRIP = 0.6
EDGE = 1.6
STAGE_GAP = 1.5
SIDE_GAP = 3.0
STAGE_MARGIN = 2.2
# a shield ends this far from a met2 drop it would cross, and may run this far past its pairs to a tie
DROP_CLEARANCE = 0.3
TIE_REACH = 2.0


def vertical(cell, x, y0, y1, width=WIRE, layer="met1"):
    return dv.rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def horizontal(cell, y, x0, x1, width=TRACK, layer="met2"):
    return dv.rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def via(cell, x, y, size=0.4):
    half = size / 2
    return dv.via_stack(cell, db.DBox(dv.snap(x - half), dv.snap(y - half), dv.snap(x + half), dv.snap(y + half)))


def cuts(cell, layer, left, bottom, right, top, size, space):
    shapes = []
    dv._cut_array(shapes, layer, left, bottom, right, top, size, space)
    for name, (l, b, r, t) in shapes:
        dv.rect(cell, name, l, b, r, t)


def tap_strip(cell, left, bottom, right, top, metal=False):
    """Substrate tap under li1. It has no met1 unless asked, so that met1 routes cross it freely."""
    dv.rect(cell, "tap", left, bottom, right, top)
    dv.rect(cell, "psdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    dv.rect(cell, "li1", left, bottom, right, top)
    cuts(cell, "licon", left + 0.12, bottom + 0.12, right - 0.12, top - 0.12, 0.17, 0.17)
    if metal:
        cuts(cell, "mcon", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06, 0.17, 0.19)


def tie_dummy(cell, device):
    """Join gate, drain and source of a dummy row, which LVS then drops."""
    g, d, s = device["g"], device["d"], device["s"]
    dv.rect(cell, "met1", d.right - 0.01, g.bottom, g.left + 0.01, g.top)
    dv.rect(cell, "met1", s.left - 0.5, s.bottom, s.left, d.top)


def cut(spans, left, right):
    """Remove [left, right] from a list of (left, right) spans."""
    kept = []
    for low, high in spans:
        if high <= left or low >= right:
            kept.append((low, high))
            continue
        if low < left:
            kept.append((low, left))
        if high > right:
            kept.append((right, high))
    return kept


def free_x(left, right, blocked, width=WIRE):
    """Return the x in [left, right] for a vertical wire that keeps farthest from the blocked spans."""
    best, best_room = None, -1.0
    for k in range(int((right - left) / 0.05) + 1):
        x = left + k * 0.05
        room = min((max(lo - x - width / 2, x - width / 2 - hi) for lo, hi in blocked), default=10.0)
        if room > best_room:
            best, best_room = x, room
    if best_room < 0.3:
        raise ValueError(f"no free column between {left:.2f} and {right:.2f}")
    return dv.snap(best)


def draw(layout, name="preamp", taps=None):
    """Draw the preamp into layout and return its cell; taps, if given, collects (rail, x, device) of every rail connection."""
    cell = layout.create_cell(name)

    def tap(rail, x, device):
        if taps is not None:
            taps.append((rail, x, device))

    pair, tail, diode = SIZES["pair"], SIZES["tail"], SIZES["diode"]
    degeneration, load = SIZES["degeneration"], SIZES["load"]
    gain, gain_tail, gain_load = SIZES["gain"], SIZES["gain_tail"], SIZES["gain_load"]
    units = len(ORDER)
    interleave = ("abba" * gain["nf"])[: gain["nf"]]
    pair_dummy_w = pair["w"] * 2 / pair["nf"]
    tail_dummy_w = tail["w"] * 2 / tail["nf"]

    # drawn sizes
    pair_probe = dv.probe(dv.transistor_row, pair["w"], pair["l"], pair["nf"])
    pair_dummy_probe = dv.probe(dv.transistor_row, pair_dummy_w, pair["l"], 2)
    tail_probe = dv.probe(dv.transistor_row, tail["w"], tail["l"], tail["nf"])
    tail_dummy_probe = dv.probe(dv.transistor_row, tail_dummy_w, tail["l"], 2)
    diode_probe = dv.probe(dv.transistor_row, diode["w"], diode["l"], diode["nf"])
    gain_probe = dv.probe(dv.transistor_row, gain["w"], gain["l"], gain["nf"], pattern=interleave, dummies=2)
    gain_tail_probe = dv.probe(dv.transistor_row, gain_tail["w"], gain_tail["l"], gain_tail["nf"])
    gain_load_probe = dv.probe(dv.res_high_po, gain_load["w"], gain_load["l"], count=4)
    degeneration_probe = dv.probe(dv.res_high_po, degeneration["w"], degeneration["l"])
    load_probe = dv.probe(dv.res_high_po, load["w"], load["l"])
    pair_width, tail_width = pair_probe.bbox.width(), tail_probe.bbox.width()

    # unit pitch: two degeneration resistors, two pair devices, or a tail beside the diode
    unit = max(
        2 * (degeneration["w"] + 0.4),
        2 * (pair_width + 1.0),
        tail_width + diode_probe.bbox.width() + 2.0,
    )
    unit = 2 * dv.snap(unit / 2)
    pitch = unit / 2
    pair_gap, tail_gap = pitch - pair_width, unit - tail_width
    half_array = 1.0 + max(
        (units + 0.5) * pitch + degeneration["w"] / 2 + 0.2,
        (units - 0.5) * pitch + pair_width / 2 + pair_gap + pair_dummy_probe.bbox.width(),
        (units / 2 + 0.5) * unit - tail_width / 2 + tail_dummy_probe.bbox.width(),
        (len(LOADS) / 2 + 1) * (load["w"] + 0.4),
    )
    stage_width = STAGE_MARGIN + gain_probe.bbox.width()

    # x plan: two gain stages, the array, two gain stages
    array_left = EDGE + 2 * stage_width + STAGE_GAP + SIDE_GAP
    centre = dv.snap(array_left + half_array)
    array_right = dv.snap(centre + half_array)
    stage_x = [EDGE, EDGE + stage_width + STAGE_GAP]
    stage_x += [array_right + SIDE_GAP, array_right + SIDE_GAP + stage_width + STAGE_GAP]
    width = dv.snap(stage_x[3] + stage_width + EDGE)

    def resistor_x(index):
        return centre + (index - units - 0.5) * pitch

    # y plan, bottom up
    tail_y = RAIL + 1.4
    bias_y = tail_y + max(tail_probe.bbox.height(), gain_tail_probe.bbox.height(), diode_probe.bbox.height()) + 0.6
    degeneration_y = bias_y + TRACK / 2 + 1.0
    array_strip = degeneration_y + degeneration_probe.bbox.height() + 0.5
    pair_y = array_strip + STRIP + 0.6
    channel = pair_y + pair_probe.bbox.height() + 1.0
    pairs = [SUM_TRACKS[k:k + 2] for k in range(0, len(SUM_TRACKS), 2)]
    levels = ["vss"]
    for pair_nets in pairs:
        levels += pair_nets + ["vss"]
    level_y = [channel + (len(levels) - 1 - k) * PITCH for k in range(len(levels))]
    sum_y = {net: level_y[levels.index(net)] for net in SUM_TRACKS}
    shield_y = [y for net, y in zip(levels, level_y) if net == "vss"]
    input_base = channel + len(levels) * PITCH
    input_y = {net: input_base + (len(INPUT_TRACKS) - 1 - k) * PITCH for k, (net, _) in enumerate(INPUT_TRACKS)}
    jog_high, jog_low = input_base + 3 * PITCH, input_base + PITCH
    load_y = input_base + len(INPUT_TRACKS) * PITCH + 0.4
    ring_top = load_y + max(load_probe.bbox.height(), gain_load_probe.bbox.height()) + 0.5
    vdd_y = ring_top + STRIP + 0.3
    height = dv.snap(vdd_y + RAIL)
    gain_y = channel - 0.6 - gain_probe.bbox.height()
    gain_strip = gain_y - 0.4 - STRIP
    if gain_strip < bias_y + TRACK / 2 + 0.4:
        raise ValueError("gain stage runs into the bias track")

    # supplies and substrate ring
    dv.rect(cell, "met1", 0, 0, width, RAIL)
    dv.rect(cell, "met1", 0, vdd_y, width, height)
    dv.label(cell, "vss", 1.0, RAIL / 2)
    dv.label(cell, "vdd", 1.0, vdd_y + RAIL / 2)
    tap_strip(cell, 0.3, 0.4, width - 0.3, RAIL - 0.4, metal=True)
    tap_strip(cell, 0.3, RAIL - 0.4, 0.9, ring_top)
    tap_strip(cell, width - 0.9, RAIL - 0.4, width - 0.3, ring_top)
    tap_strip(cell, 0.3, ring_top, width - 0.3, ring_top + STRIP)
    tap_strip(cell, array_left, array_strip, array_right, array_strip + STRIP)
    tap_strip(cell, 0.9, gain_strip, stage_x[1] + stage_width + 0.3, gain_strip + STRIP)
    tap_strip(cell, stage_x[2] - 0.3, gain_strip, width - 0.9, gain_strip + STRIP)

    # array: degeneration row, tails, reference diode, dummies at both ends
    resistors = dv.res_high_po(
        cell,
        resistor_x(0) - degeneration["w"] / 2 - 0.2,
        degeneration_y,
        degeneration["w"],
        degeneration["l"],
        count=2 * units + 2,
        space=pitch - degeneration["w"],
    )
    tails = [
        dv.transistor_row(
            cell, centre + (p - units / 2 + 0.5) * unit - tail_width / 2, tail_y, tail["w"], tail["l"], tail["nf"]
        )
        for p in range(units)
    ]
    tail_dummies = [
        dv.transistor_row(
            cell,
            tails[0].bbox.left - tail_gap - tail_dummy_probe.bbox.width(),
            tail_y,
            tail_dummy_w,
            tail["l"],
            2,
        ),
        dv.transistor_row(cell, tails[-1].bbox.right + tail_gap, tail_y, tail_dummy_w, tail["l"], 2),
    ]
    xmd = dv.transistor_row(
        cell, centre - diode_probe.bbox.width() / 2, tail_y, diode["w"], diode["l"], diode["nf"]
    )
    offset = pair_probe["s"].center().x
    pair_dummies = [
        dv.transistor_row(
            cell,
            resistor_x(1) - offset - pair_gap - pair_dummy_probe.bbox.width(),
            pair_y,
            pair_dummy_w,
            pair["l"],
            2,
        ),
        dv.transistor_row(cell, resistor_x(2 * units) - offset + pair_width + pair_gap, pair_y, pair_dummy_w, pair["l"], 2),
    ]

    # array: input pairs, xma over xrsa; the right half is mirrored, so each channel is common-centroid
    gate_pads = {net: [] for net, _ in INPUT_TRACKS}
    drains = {net: [] for net in SUM_TRACKS}
    blocked = []
    for position, index in enumerate(ORDER):
        columns = (1 + 2 * position, 2 + 2 * position)
        if position >= units // 2:
            columns = columns[::-1]
        for side, column in enumerate(columns):
            x = resistor_x(column)
            device = dv.transistor_row(cell, x - offset, pair_y, pair["w"], pair["l"], pair["nf"])
            gate_pads[GATES[index][side]].append(device["g"])
            drains[f"s{index // 2}{'np'[side]}"].append((x, device["d"].bottom))
            blocked += [(x - WIRE / 2, x + WIRE / 2), (device["g"].left, device["g"].right)]
            vertical(cell, x, resistors[f"b{column}"].bottom, device["s"].top, width=1.0)

        # both degeneration resistors to the tail drain
        left_head, right_head = resistors[f"a{1 + 2 * position}"], resistors[f"a{2 + 2 * position}"]
        dv.rect(cell, "met1", left_head.left, left_head.bottom, right_head.right, left_head.top)
        drain = tails[position]["d"]
        vertical(cell, drain.center().x, drain.bottom, left_head.top, width=1.0)

    # array dummies: each end column ties to vss through its dummy tail
    for dummy, tail_dummy, column in zip(pair_dummies, tail_dummies, (0, 2 * units + 1)):
        tie_dummy(cell, dummy)
        tie_dummy(cell, tail_dummy)
        top_head, bottom_head = resistors[f"b{column}"], resistors[f"a{column}"]
        x = dummy["s"].center().x
        vertical(cell, x, bottom_head.bottom, dummy["s"].top, width=1.0)
        cuts(cell, "mcon", x - 0.44, array_strip + 0.06, x + 0.44, array_strip + STRIP - 0.06, 0.17, 0.19)
        low = max(bottom_head.left, tail_dummy["d"].left)
        high = min(bottom_head.right, tail_dummy["d"].right)
        vertical(cell, (low + high) / 2, tail_dummy["d"].bottom, bottom_head.top, width=high - low)
        vertical(cell, tail_dummy["s"].center().x, RAIL - 0.1, tail_dummy["s"].top, width=1.0)

    # tails and diode: sources to vss, gates to the bias track
    bias_pads = [device["g"] for device in tails] + [xmd["g"]]
    for position, device in enumerate(tails + [xmd]):
        vertical(cell, device["s"].center().x, RAIL - 0.1, device["s"].top, width=min(2.0, device["s"].width()))
        tap("vss", device["s"].center().x, "diode" if device is xmd else f"tail {ORDER[position]}")
    dv.rect(cell, "met1", xmd["d"].right - 0.01, xmd["g"].bottom, xmd["g"].left + 0.01, xmd["g"].top)

    # shared loads in one row, dummies tied to vdd
    count = len(LOADS) + 2
    loads = dv.res_high_po(
        cell, centre - count * (load["w"] + 0.4) / 2, load_y, load["w"], load["l"], count=count
    )
    for column in range(count):
        top_head, bottom_head = loads[f"b{column}"], loads[f"a{column}"]
        dv.rect(cell, "met1", top_head.left, top_head.top - 0.1, top_head.right, vdd_y + 0.1)
        if column in (0, count - 1):
            vertical(cell, top_head.center().x, bottom_head.bottom, top_head.top, width=1.0)
            continue
        net = LOADS[column - 1]
        tap("vdd", top_head.center().x, f"load {net}")
        x = free_x(bottom_head.left + 0.4, bottom_head.right - 0.4, blocked)
        vertical(cell, x, sum_y[net] - TRACK / 2, bottom_head.top)
        via(cell, x, sum_y[net])
        drains[net].append((x, None))

    # gain stages, drawn alike: device a is xmgb (o_p, gate s_n), device b is xmga (o_n, gate s_p)
    gain_gates = {}
    outputs = []
    for stage, x0 in enumerate(stage_x):
        row = dv.transistor_row(
            cell, x0 + STAGE_MARGIN, gain_y, gain["w"], gain["l"], gain["nf"], pattern=interleave, dummies=2
        )
        outer, inner = x0 + 0.3, x0 + 1.2
        da, db_ = row["da"], row["db"]

        # o_p leaves on the outer wire, so the inner wire hops over its jog on met2
        dv.rect(cell, "met1", outer - WIRE / 2, da.bottom, da.left + 0.01, da.top)
        dv.rect(cell, "met1", inner - WIRE / 2, db_.bottom, db_.left + 0.01, db_.top)
        below, above = da.bottom - 0.4, da.top + 0.4
        vertical(cell, outer, RAIL + 0.25, jog_high + WIRE / 2)
        vertical(cell, inner, RAIL + 0.25, below)
        vertical(cell, inner, below, above, layer="met2")
        via(cell, inner, below)
        via(cell, inner, above)
        vertical(cell, inner, above, jog_low + WIRE / 2)
        outputs += [(f"o{stage}p", outer), (f"o{stage}n", inner)]

        # gates: the right pad rises on met1, the left pad on met2 over the output jogs
        ga, gb = row["ga"], row["gb"]
        gain_gates[f"s{stage}n"] = (ga.center().x, ga.bottom, "met1")
        drop = via(cell, gb.left + 0.2, gb.center().y)
        gain_gates[f"s{stage}p"] = (drop.center().x, drop.bottom, "met2")

        # tail
        tail_x = row["s"].center().x - gain_tail_probe.bbox.width() / 2
        tail_device = dv.transistor_row(cell, tail_x, tail_y, gain_tail["w"], gain_tail["l"], gain_tail["nf"])
        vertical(cell, tail_device["d"].center().x, tail_device["d"].bottom, row["s"].top, width=1.0)
        vertical(cell, tail_device["s"].center().x, RAIL - 0.1, tail_device["s"].top, width=2.0)
        tap("vss", tail_device["s"].center().x, f"gain_tail {stage}")
        bias_pads.append(tail_device["g"])

        # loads: dummies tied to vdd, o_p joins the outer wire above the o_n jog
        stage_loads = dv.res_high_po(
            cell,
            row["s"].center().x - gain_load_probe.bbox.width() / 2,
            load_y,
            gain_load["w"],
            gain_load["l"],
            count=4,
        )
        for column in range(4):
            top_head, bottom_head = stage_loads[f"b{column}"], stage_loads[f"a{column}"]
            dv.rect(cell, "met1", top_head.left, top_head.top - 0.1, top_head.right, vdd_y + 0.1)
            if column in (0, 3):
                vertical(cell, top_head.center().x, bottom_head.bottom, top_head.top, width=1.0)
            else:
                tap("vdd", top_head.center().x, f"gain_load o{stage}{'p' if column == 1 else 'n'}")
        for column, x, jog in ((1, outer, jog_high), (2, inner, jog_low)):
            head = stage_loads[f"a{column}"]
            vertical(cell, head.center().x, jog - WIRE / 2, head.top)
            horizontal(cell, jog, x - WIRE / 2, head.center().x + WIRE / 2, width=WIRE, layer="met1")

    # pair drains up to the sum tracks, gain gates to theirs
    reach = {}
    drops = []
    for net in SUM_TRACKS:
        y = sum_y[net]
        points = []
        for x, bottom in drains[net]:
            if bottom is not None:
                vertical(cell, x, bottom, y + TRACK / 2)
                via(cell, x, y)
            points.append(x)
        x, bottom, layer = gain_gates[net]
        if layer == "met1":
            vertical(cell, x, bottom, y + TRACK / 2, width=0.5)
            via(cell, x, y)
        else:
            vertical(cell, x, bottom, y + TRACK / 2, layer="met2")
            drops.append((x, y))
        points.append(x)
        reach[net] = (min(points) - TRACK / 2, max(points) + TRACK / 2)

    # Both tracks of a channel run over the same span, so that its p and n nodes see the same
    # neighbours; a track may never cross a met2 drop to a higher level.
    spans = []
    for pair_nets in pairs:
        span = (min(reach[net][0] for net in pair_nets), max(reach[net][1] for net in pair_nets))
        spans.append(span)
        for net in pair_nets:
            for x, top in drops:
                if top > sum_y[net] and span[0] - DROP_CLEARANCE < x < span[1] + DROP_CLEARANCE:
                    raise ValueError(f"{net} crosses the gate drop at {x:.2f}")
            horizontal(cell, sum_y[net], *span)

    # shield ties: met3 from the shields down to the vss rail in the gaps beside the gain stages
    columns = [
        (stage_x[0] + stage_width + stage_x[1]) / 2,
        (stage_x[1] + stage_width + array_left) / 2,
        (array_right + stage_x[2]) / 2,
        (stage_x[2] + stage_width + stage_x[3]) / 2,
        (stage_x[3] + stage_width + width) / 2,
    ]
    columns = [dv.snap(x) for x in columns]

    # shields over the spans of the pairs beside them, cut where a gate drops through
    pieces = []
    for index, y in enumerate(shield_y):
        beside = spans[max(0, index - 1):index + 1]
        left, right = min(span[0] for span in beside), max(span[1] for span in beside)
        left = min([left] + [x - 0.3 for x in columns if left - TIE_REACH < x < left])
        right = max([right] + [x + 0.3 for x in columns if right < x < right + TIE_REACH])
        parts = [(left, right)]
        for x, top in drops:
            if top > y:
                parts = cut(parts, x - WIRE / 2 - DROP_CLEARANCE, x + WIRE / 2 + DROP_CLEARANCE)
        for low, high in parts:
            if not any(low + 0.3 <= x <= high - 0.3 for x in columns):
                raise ValueError(f"shield piece {low:.2f} to {high:.2f} at {y:.2f} has no tie")
            horizontal(cell, y, low, high)
            pieces.append((y, low, high))
    for x in columns:
        held = [y for y, low, high in pieces if low + 0.3 <= x <= high - 0.3]
        if not held:
            continue
        for y in held:
            dv.via_stack(cell, db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2), "met2", "met3")
        vertical(cell, x, RAIL / 2, max(held) + TRACK / 2, width=TRACK, layer="met3")
        dv.via_stack(cell, db.DBox(x - 0.3, RAIL / 2 - 0.5, x + 0.3, RAIL / 2 + 0.5), "met1", "met3")

    # input tracks, each fed by a met2 port at the top edge
    pad_xs = [pad.center().x for pads in gate_pads.values() for pad in pads]
    fed = {"left": 0, "right": 0}
    ports = []
    for net, side in INPUT_TRACKS:
        y = input_y[net]
        points = []
        for pad in gate_pads[net]:
            vertical(cell, pad.center().x, pad.bottom, y + TRACK / 2, width=pad.width())
            via(cell, pad.center().x, y)
            points.append(pad.center().x)
        step = 1.0 + fed[side] * 1.5 * PITCH
        fed[side] += 1
        x = dv.snap(min(pad_xs) - step if side == "left" else max(pad_xs) + step)
        points.append(x)
        horizontal(cell, y, min(points) - TRACK / 2, max(points) + TRACK / 2)
        vertical(cell, x, y - TRACK / 2, height, width=0.6, layer="met2")
        dv.label(cell, net, x, height - 0.4, layer="met2")
        ports.append((net, x, "top"))

    # bias track and its port at the bottom centre
    for pad in bias_pads:
        vertical(cell, pad.center().x, pad.bottom, bias_y + TRACK / 2, width=pad.width())
        via(cell, pad.center().x, bias_y)
    xs = [pad.center().x for pad in bias_pads]
    horizontal(cell, bias_y, min(xs) - TRACK / 2, max(xs) + TRACK / 2)
    vertical(cell, centre, 0, bias_y + TRACK / 2, width=0.8, layer="met2")
    dv.label(cell, "ibias", centre, 0.4, layer="met2")
    ports.append(("ibias", centre, "bottom"))

    # outputs: via to a met2 port over the vss rail
    for net, x in outputs:
        via(cell, x, RAIL + 0.45)
        vertical(cell, x, 0, RAIL + 0.65, width=0.6, layer="met2")
        dv.label(cell, net, x, 0.4, layer="met2")
        ports.append((net, x, "bottom"))

    return cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = os.path.join(root, "build", "layout", "preamp.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
