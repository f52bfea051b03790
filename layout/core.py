import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_buffer
import comparator
import devices as dv
import preamp

OUT = Path(__file__).resolve().parent.parent / "build" / "layout"

SIGNAL = 0.6
CLOCK = 0.8
MARGIN = 1.0
# supply straps at each side, vss outside and vdd inside, on met2 and met3
STRAP = 4.0
STRAP_GAP = 1.0
STRAP_LAYERS = ("met2", "met3")
# between the inner strap and the first block
CLEARANCE = 1.0
# comparators 0 and 1 face each other across this gap, where their clock ports meet
PAIR_GAP = 4.0
CHANNEL = 6.0
# channel levels above the comparator row, for the preamp to comparator routes of each side
LEVEL_PITCH = 1.2
LEVELS = {
    "o1p": 4, "o1n": 3, "o0p": 2, "o0n": 1,
    "o3p": 4, "o3n": 3, "o2p": 2, "o2n": 1,
}
# clock trunks leave the buffer's side ports on met3 jogs this far out, latchn nearer the buffer
JOG = {"latchn": 1.5, "latchp": 3.0}
# trunks run over the inner comparators on met4, offset from the clock lines they join
TRUNK_OFFSET = 0.55
# the buffer's vdd rail is tied up to the row's vdd rail by a strap at each end; met1 of 3 um or more
# would need the wide-metal spacing
BUFFER_STRAP = 2.8


def ports(cell):
    """Label positions of a block's ports (signals on met2, rails on met1), name to a list of points."""
    layout = cell.layout()
    found = {}
    for metal in ("met1", "met2"):
        for shape in cell.shapes(layout.layer(*dv.TEXT_LAYERS[metal])).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(shape.text.trans.disp.to_dtype(layout.dbu).to_p())
    return found


class Placed:
    """A block instance and its ports in core coordinates."""

    def __init__(self, top, cell, x, y, mirror=False):
        width = cell.dbbox().width()
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + width, y)) if mirror else db.DTrans(db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.trans = trans
        self.box = cell.dbbox().transformed(trans)
        self.ports = {name: [trans * point for point in points] for name, points in ports(cell).items()}

    def __getitem__(self, name):
        return self.ports[name][0]

    def side(self, name, right):
        """The port of that name on the block's left or right side."""
        return (max if right else min)(self.ports[name], key=lambda point: point.x)


def square(point, size):
    return db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)


def stack(top, point, bottom, upper, size=SIGNAL):
    dv.via_stack(top, square(point, size), bottom, upper)


def vertical(top, layer, x, y0, y1, width=SIGNAL):
    dv.rect(top, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def horizontal(top, layer, y, x0, x1, width=SIGNAL):
    dv.rect(top, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def route(top, start, end, track, width=SIGNAL, spur=0.0):
    """met2 port to met2 port: met3 down or up to a met4 track, across, and met3 to the other port.

    spur runs the track on past its start (negative) or past its end (positive) by that length."""
    stack(top, start, "met2", "met3", width)
    stack(top, end, "met2", "met3", width)
    vertical(top, "met3", start.x, start.y, track, width)
    vertical(top, "met3", end.x, end.y, track, width)
    if abs(start.x - end.x) > 1e-6:
        stack(top, db.DPoint(start.x, track), "met3", "met4", width)
        stack(top, db.DPoint(end.x, track), "met3", "met4", width)
        direction = 1 if end.x > start.x else -1
        first = start.x - direction * max(0.0, -spur)
        last = end.x + direction * max(0.0, spur)
        horizontal(top, "met4", track, first, last, width)


def pin(top, name, point, edge_y):
    """A core port: met3 from a block's met2 port to the core edge, labelled there."""
    stack(top, point, "met2", "met3")
    vertical(top, "met3", point.x, point.y, edge_y)
    dv.label(top, name, point.x, edge_y, "met3")


def draw(layout, supply=None):
    """Draw the core into layout; supply, if given, receives its rails, straps, links and taps for the drop estimate."""
    top = layout.create_cell("core")
    taps = {"preamp": [], "comparator": [], "clock_buffer": []}
    amplifier = preamp.draw(layout, taps=taps["preamp"])
    latch = comparator.draw(layout, taps=taps["comparator"])
    clock = clock_buffer.draw(layout, taps=taps["clock_buffer"])
    latch_width, clock_width = latch.dbbox().width(), clock.dbbox().width()

    # x plan: straps, then the preamp centred; comparators 0 and 1 mirror images about their clock
    # branch point, 2 and 3 the mirror images of 1 and 0 about the centre, the clock buffer between
    inner = 2 * STRAP + STRAP_GAP
    width = dv.snap(2 * (inner + CLEARANCE / 2) + amplifier.dbbox().width())
    centre = width / 2
    left = [inner + CLEARANCE, inner + CLEARANCE + latch_width + PAIR_GAP]
    edges = left + [width - x - latch_width for x in reversed(left)]
    mirrored = [True, False, True, False]

    # y plan: comparator row with the buffer at its foot, channel, preamp
    row_y = MARGIN
    comparators = [Placed(top, latch, x, row_y, mirror) for x, mirror in zip(edges, mirrored)]
    buffer = Placed(top, clock, centre - clock_width / 2, row_y)
    row_top = row_y + latch.dbbox().height()
    preamp_y = row_top + CHANNEL
    amplifier_placed = Placed(top, amplifier, centre - amplifier.dbbox().width() / 2, preamp_y)
    height = preamp_y + amplifier.dbbox().height() + MARGIN

    # Preamp to comparators. The shorter route of each channel runs on to the length of the other, back
    # past its preamp port or else past its comparator port, clear of the straps and of the tracks of
    # other channels on its own and the next levels.
    ends = {}
    for name in LEVELS:
        channel, side = int(name[1]), name[2]
        ends[name] = (amplifier_placed[name], comparators[channel]["inp" if side == "p" else "inn"])
    spans = {name: sorted((start.x, end.x)) for name, (start, end) in ends.items()}
    for name, level in LEVELS.items():
        start, end = ends[name]
        other = ends[name[:2] + ("n" if name[2] == "p" else "p")]
        length = max(0.0, abs(other[1].x - other[0].x) - abs(end.x - start.x))
        direction = 1 if end.x > start.x else -1
        spur = 0.0
        if length > 0:
            for candidate in (-length, length):
                tip = start.x - direction * length if candidate < 0 else end.x + direction * length
                low, high = sorted((tip, start.x if candidate < 0 else end.x))
                clear = inner + CLEARANCE < low and high < width - inner - CLEARANCE and not any(
                    abs(LEVELS[other_name] - level) <= 1 and other_name[1] != name[1]
                    and spans[other_name][0] - 1.0 < high and low < spans[other_name][1] + 1.0
                    for other_name in LEVELS
                )
                if clear:
                    spur = candidate
                    break
            else:
                raise ValueError(f"no room to match the length of {name}")
        track = row_top + level * LEVEL_PITCH
        route(top, start, end, track, spur=spur)

    # Clock tree. Each facing pair joins its clock ports with met2 lines across the gap between them,
    # and a trunk from the buffer's side port reaches the middle of each line on met4, so that the four
    # routes are equal by symmetry.
    for side in (0, 1):
        outward = -1 if side == 0 else 1
        pair = comparators[2 * side:2 * side + 2]
        for net, port, offset in (("latchp", "clkp", -TRUNK_OFFSET), ("latchn", "clkn", TRUNK_OFFSET)):
            a, b = pair[0][port], pair[1][port]
            middle = db.DPoint((a.x + b.x) / 2, a.y)
            horizontal(top, "met2", a.y, a.x, b.x)
            trunk_y = a.y + offset
            low, high = sorted((trunk_y, a.y + (0.1 if offset < 0 else -0.1)))
            dv.via_stack(top, db.DBox(middle.x - CLOCK / 2, low, middle.x + CLOCK / 2, high), "met2", "met4")

            source = buffer.side(net, right=side == 1)
            jog_x = source.x + outward * JOG[net]
            horizontal(top, "met2", source.y, source.x, jog_x, CLOCK)
            stack(top, db.DPoint(jog_x, source.y), "met2", "met3", CLOCK)
            vertical(top, "met3", jog_x, source.y, trunk_y, CLOCK)
            stack(top, db.DPoint(jog_x, trunk_y), "met3", "met4", CLOCK)
            horizontal(top, "met4", trunk_y, jog_x, middle.x, CLOCK)

    # core ports on the bottom edge
    for index, placed in enumerate(comparators):
        pin(top, f"c{index}p", placed["outp"], 0.0)
        pin(top, f"c{index}n", placed["outn"], 0.0)
        pin(top, f"ib_comparator{index}", placed["ibias"], 0.0)
    for name in ("clk_p", "clk_n", "convp", "convn"):
        pin(top, name, buffer[name], 0.0)
    pin(top, "ib_clock", buffer["ibias"], 0.0)

    # preamp bias: straight down the centre line, over the clock buffer, which has no met3
    pin(top, "ib_preamp", amplifier_placed["ibias"], 0.0)

    # core ports on the top edge
    for block_name, name in (("ip", "bip"), ("in", "bin"), ("qp", "bqp"), ("qn", "bqn")):
        point = amplifier_placed[block_name]
        stack(top, point, "met2", "met3")
        vertical(top, "met3", point.x, point.y, height)
        dv.label(top, name, point.x, height, "met3")

    # supply straps, labelled at mid height
    straps = {
        "vss": [(0.0, STRAP), (width - STRAP, width)],
        "vdd": [(STRAP + STRAP_GAP, inner), (width - inner, width - STRAP - STRAP_GAP)],
    }
    for net, columns in straps.items():
        for left_x, right_x in columns:
            dv.via_stack(top, db.DBox(left_x, 0.0, right_x, height), *STRAP_LAYERS)
            dv.label(top, net, (left_x + right_x) / 2, height / 2, STRAP_LAYERS[0])

    # Row rails on met1 from strap to strap of their own net, so that each row is fed at both ends.
    # The vdd rails end at the inner straps; the vss rails pass under them.
    rails = []
    rows = [(comparators[0], "comparators"), (amplifier_placed, "preamp")]
    for placed, row in rows:
        for net in ("vdd", "vss"):
            y = placed.ports[net][0].y
            # rails lie on the block's bottom (vss) and top (vdd) edges, labelled on their centre line
            half = y - placed.box.bottom if net == "vss" else placed.box.top - y
            start, end = (0.0, width) if net == "vss" else (STRAP + STRAP_GAP, width - STRAP - STRAP_GAP)
            dv.rect(top, "met1", start, y - half, end, y + half)
            for left_x, right_x in straps[net]:
                box = db.DBox(left_x + 0.2, y - half + 0.1, right_x - 0.2, y + half - 0.1)
                dv.via_stack(top, box, "met1", STRAP_LAYERS[0])
            rails.append({"row": row, "net": net, "y": y, "width": 2 * half, "left": start, "right": end})

    # the buffer's vss rail lies in the row's; its vdd rail is strapped up to the row's at both ends
    buffer_vdd = buffer.ports["vdd"][0].y
    buffer_half = buffer.box.top - buffer_vdd
    row_vdd = comparators[0].ports["vdd"][0].y
    row_half = comparators[0].box.top - row_vdd
    links = []
    for x in (buffer.box.left + BUFFER_STRAP / 2 + 0.3, buffer.box.right - BUFFER_STRAP / 2 - 0.3):
        # cuts only above the buffer, clear of its own via arrays on its rail
        for layer in ("met1", "met2"):
            dv.rect(top, layer, x - BUFFER_STRAP / 2, buffer_vdd - buffer_half + 0.1, x + BUFFER_STRAP / 2, row_vdd + row_half - 0.1)
        box = db.DBox(x - BUFFER_STRAP / 2, buffer.box.top + 0.1, x + BUFFER_STRAP / 2, row_vdd + row_half - 0.1)
        dv.via_stack(top, box, "met1", "met2")
        links.append({"x": x, "width": BUFFER_STRAP, "bottom": buffer_vdd, "top": row_vdd})
    rails.append({"row": "clock_buffer", "net": "vdd", "y": buffer_vdd, "width": 2 * buffer_half,
                  "left": buffer.box.left, "right": buffer.box.right})

    if supply is not None:
        supply["rails"] = rails
        supply["straps"] = [{"net": net, "left": l, "right": r, "height": height} for net, columns in straps.items() for l, r in columns]
        supply["links"] = links
        placements = [("preamp", amplifier_placed)] + [("comparator", placed) for placed in comparators]
        placements.append(("clock_buffer", buffer))
        supply["taps"] = [
            {"block": block, "index": index, "net": net, "x": (placed.trans * db.DPoint(x, 0)).x, "device": device}
            for index, (block, placed) in enumerate(placements)
            for net, x, device in taps[block]
        ]

    top_box = db.DBox(0, 0, width, height)
    return top, top_box


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top, box = draw(layout)
    layout.write(str(OUT / "core.gds"))
    # each block alone too, for its own rule and netlist checks
    for name, module in (("preamp", preamp), ("comparator", comparator), ("clock_buffer", clock_buffer)):
        single = db.Layout()
        single.dbu = 0.001
        module.draw(single)
        single.write(str(OUT / f"{name}.gds"))
    print(f"core {box.width():.2f} x {box.height():.2f} um written to {OUT / 'core.gds'}")


if __name__ == "__main__":
    main()
