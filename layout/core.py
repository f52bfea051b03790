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
STRAP = 3.0
# left edges of comparators 0 and 1 (2 and 3 are their mirror images about the core centre); the
# spacing keeps each clock branch point clear of comparator 0's output and bias routes
COMPARATOR_X = [8.0, 60.0]
# between comparator 1 and the clock buffer, room for the preamp bias route
BUFFER_GAP = 5.5
CLOCK_Y = 3.0
COMPARATOR_Y = 56.0
CHANNEL = 14.0
# clock stubs leave each comparator's clock ports sideways by these lengths before going down
STUB = {"clkp": 0.9, "clkn": 2.4}
BRANCH_DROP = {"clkp": 2.0, "clkn": 3.6}
# preamp to comparator tracks, top first; o0p must sit above o0n because its port lies beside comparator 0's inn
TRACKS = ["o0p", "o0n", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "ibias"]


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
        self.box = cell.dbbox().transformed(trans)
        self.ports = {name: [trans * point for point in points] for name, points in ports(cell).items()}

    def __getitem__(self, name):
        return self.ports[name][0]


def square(point, size):
    return db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)


def stack(top, point, bottom, upper, size=SIGNAL):
    dv.via_stack(top, square(point, size), bottom, upper)


def vertical(top, layer, x, y0, y1, width=SIGNAL):
    dv.rect(top, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def horizontal(top, layer, y, x0, x1, width=SIGNAL):
    dv.rect(top, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def route(top, start, end, track, width=SIGNAL):
    """met2 port to met2 port: met3 down or up to a met4 track, across, and met3 to the other port."""
    stack(top, start, "met2", "met3", width)
    stack(top, end, "met2", "met3", width)
    vertical(top, "met3", start.x, start.y, track, width)
    vertical(top, "met3", end.x, end.y, track, width)
    if abs(start.x - end.x) > 1e-6:
        stack(top, db.DPoint(start.x, track), "met3", "met4", width)
        stack(top, db.DPoint(end.x, track), "met3", "met4", width)
        horizontal(top, "met4", track, start.x, end.x, width)


def pin(top, name, point, edge_y):
    """A core port: met3 from a block's met2 port to the core edge, labelled there."""
    stack(top, point, "met2", "met3")
    vertical(top, "met3", point.x, point.y, edge_y)
    dv.label(top, name, point.x, edge_y, "met3")


def draw(layout):
    top = layout.create_cell("core")
    amplifier = preamp.draw(layout)
    latch = comparator.draw(layout)
    clock = clock_buffer.draw(layout)

    # placement
    centre = dv.snap(COMPARATOR_X[1] + latch.dbbox().width() + BUFFER_GAP + clock.dbbox().width() / 2)
    width = 2 * centre
    edges = COMPARATOR_X + [2 * centre - x - latch.dbbox().width() for x in reversed(COMPARATOR_X)]
    comparators = [Placed(top, latch, x, COMPARATOR_Y, mirror=index >= 2) for index, x in enumerate(edges)]
    buffer = Placed(top, clock, centre - clock.dbbox().width() / 2, CLOCK_Y)
    preamp_y = COMPARATOR_Y + latch.dbbox().height() + CHANNEL
    amplifier_placed = Placed(top, amplifier, centre - amplifier.dbbox().width() / 2, preamp_y)
    height = preamp_y + amplifier.dbbox().height() + 1.0

    # preamp to comparators
    for index, name in enumerate(TRACKS[:-1]):
        channel, side = int(name[1]), name[2]
        track = preamp_y - 1.5 - 1.2 * index
        route(top, amplifier_placed[name], comparators[channel]["inp" if side == "p" else "inn"], track)

    # clock tree: from each side of the buffer a trunk to a branch point midway between
    # two comparators, then one branch to both, so that every comparator sees the same route
    for net, port in (("latchp", "clkp"), ("latchn", "clkn")):
        for side in (0, 1):
            pair = comparators[2 * side:2 * side + 2]
            outward = -1 if side == 0 else 1
            leaves = []
            for placed in pair:
                port_point = placed[port]
                leaf_x = port_point.x + outward * STUB[port]
                horizontal(top, "met2", port_point.y, port_point.x, leaf_x, SIGNAL)
                stack(top, db.DPoint(leaf_x, port_point.y), "met2", "met3")
                leaves.append(db.DPoint(leaf_x, port_point.y))
            branch_y = COMPARATOR_Y - BRANCH_DROP[port]
            branch_x = (leaves[0].x + leaves[1].x) / 2
            for leaf in leaves:
                vertical(top, "met3", leaf.x, leaf.y, branch_y, CLOCK)
                stack(top, db.DPoint(leaf.x, branch_y), "met3", "met4", CLOCK)
            horizontal(top, "met4", branch_y, leaves[0].x, leaves[1].x, CLOCK)
            source = min(buffer.ports[net], key=lambda point: abs(point.x - branch_x))
            stack(top, source, "met2", "met4", CLOCK)
            horizontal(top, "met4", source.y, source.x, branch_x, CLOCK)
            stack(top, db.DPoint(branch_x, source.y), "met3", "met4", CLOCK)
            stack(top, db.DPoint(branch_x, branch_y), "met3", "met4", CLOCK)
            vertical(top, "met3", branch_x, source.y, branch_y, CLOCK)

    # core ports on the bottom edge
    for index, placed in enumerate(comparators):
        pin(top, f"c{index}p", placed["outp"], 0.0)
        pin(top, f"c{index}n", placed["outn"], 0.0)
        pin(top, f"ib_comparator{index}", placed["ibias"], 0.0)
    for name in ("clk_p", "clk_n", "convp", "convn"):
        pin(top, name, buffer[name], 0.0)
    pin(top, "ib_clock", buffer["ibias"], 0.0)

    # preamp bias: down between comparator 1 and the clock buffer, clear of the buffer
    bias = amplifier_placed["ibias"]
    bias_x = buffer.box.left - 1.5
    bias_track = preamp_y - 1.5 - 1.2 * (len(TRACKS) - 1)
    stack(top, bias, "met2", "met3")
    vertical(top, "met3", bias.x, bias.y, bias_track)
    stack(top, db.DPoint(bias.x, bias_track), "met3", "met4")
    horizontal(top, "met4", bias_track, bias.x, bias_x)
    stack(top, db.DPoint(bias_x, bias_track), "met3", "met4")
    vertical(top, "met3", bias_x, bias_track, 0.0)
    dv.label(top, "ib_preamp", bias_x, 0.0, "met3")

    # core ports on the top edge
    for block_name, name in (("ip", "bip"), ("in", "bin"), ("qp", "bqp"), ("qn", "bqn")):
        point = amplifier_placed[block_name]
        stack(top, point, "met2", "met3")
        vertical(top, "met3", point.x, point.y, height)
        dv.label(top, name, point.x, height, "met3")

    # supplies: every block's met1 rails run out to a vdd strap on the left and a vss strap on the right
    straps = {"vdd": (0.0, STRAP), "vss": (width - STRAP, width)}
    for net, (left, right) in straps.items():
        dv.rect(top, "met2", left, 0.0, right, height)
        dv.label(top, net, (left + right) / 2, height / 2, "met2")
    for placed in comparators[:1] + [buffer, amplifier_placed]:
        for net in ("vdd", "vss"):
            y = placed.ports[net][0].y
            # rails lie on the block's bottom (vss) and top (vdd) edges, labelled on their centre line
            half = y - placed.box.bottom if net == "vss" else placed.box.top - y
            dv.rect(top, "met1", 0.0, y - half, width, y + half)
            left, right = straps[net]
            dv.via_stack(top, db.DBox(left + 0.2, y - half + 0.1, right - 0.2, y + half - 0.1), "met1", "met2")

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
