import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
import capture_ff  # noqa: E402
import clock_buffer  # noqa: E402
import clock_delay  # noqa: E402
import cml_to_cmos  # noqa: E402
import comparator  # noqa: E402
import core  # noqa: E402
import devices as dv  # noqa: E402
import input_buffer  # noqa: E402
import preamp  # noqa: E402

OUT = Path(__file__).resolve().parent.parent / "build" / "layout"

WIDTH = 0.6
PITCH = 1.2
HANGER = 1.0
CLOCK = 0.8
EDGE = 2.0
ROW_GAP = 1.5
# strap columns of the core, carried over the whole macro: vss outside, vdd inside, met2 and met3
STRAPS = {"vss": [(0.0, core.STRAP)], "vdd": [(core.STRAP + core.STRAP_GAP, 2 * core.STRAP + core.STRAP_GAP)]}
INNER = 2 * core.STRAP + core.STRAP_GAP + core.CLEARANCE
# met4 columns over the straps: the clock pair over vss, the buffers' bias over vdd
CLOCK_X = {"clk_p": 1.4, "clk_n": 2.8}
BUFFER_BIAS_X = core.STRAP + core.STRAP_GAP + core.STRAP / 2
# Channel tracks from the bottom of each channel up. In the lower channel the clock pair lies just under
# the core, so that its short met3 drops cross no other drop, and under the buffers' bias, whose met4
# columns it must not cross.
MIDDLE = ["clk_out", "d0", "d1", "d2", "d3", "clk_early", "ib_converter0", "ib_converter1", "ib_converter_clock",
          "ib_converter2", "ib_converter3"]
LOWER = ["ib_preamp", "ib_clock", "ib_comparator0", "ib_comparator1", "ib_comparator2", "ib_comparator3", "convp", "convn",
         "c0p", "c0n", "c1p", "c1n", "c2p", "c2n", "c3p", "c3n", "clk_p", "clk_n", "ib_buffer_i", "ib_buffer_q"]
UPPER = ["bip", "bin", "bqp", "bqn", "ib_buffer_i", "ib_buffer_q"]


PIN_LAYERS = {"met3": (70, 16), "met4": (71, 16)}
PIN = 0.6


def pin(top, name, x, y, metal, width=PIN):
    """A macro pin at the edge: the pin shape of its metal over the wire's end, with its label on it."""
    layout = top.layout()
    layer = layout.layer(*PIN_LAYERS[metal])
    inward = PIN if y == 0 else -PIN
    box = db.DBox(dv.snap(x - width / 2), min(y, y + inward), dv.snap(x + width / 2), max(y, y + inward))
    dv.rect(top, metal, box.left, box.bottom, box.right, box.top)
    top.shapes(layer).insert(box)
    top.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(dv.snap(x), (box.bottom + box.top) / 2))))


def ports(cell):
    """Label points of a cell on met1 to met3, name to a list of (point, metal)."""
    layout = cell.layout()
    found = defaultdict(list)
    for metal in ("met1", "met2", "met3"):
        for shape in cell.shapes(layout.layer(*dv.TEXT_LAYERS[metal])).each():
            if shape.is_text():
                found[shape.text.string].append((shape.text.trans.disp.to_dtype(layout.dbu).to_p(), metal))
    return found


class Block:
    """A placed instance, with its ports in macro coordinates."""

    def __init__(self, top, cell, x, y):
        self.cell = cell
        trans = db.DTrans(db.DVector(x, y))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = cell.dbbox().transformed(trans)
        self.ports = {name: [(trans * point, metal) for point, metal in points] for name, points in ports(cell).items()}


class Wiring:
    """Top-level routes: met3 verticals and met4 horizontals, kept a region per net to find shorts before LVS."""

    def __init__(self, top):
        self.top = top
        self.shapes = defaultdict(lambda: defaultdict(db.Region))

    def rect(self, net, layer, left, bottom, right, top):
        box = dv.rect(self.top, layer, left, bottom, right, top)
        self.shapes[layer][net].insert(box.to_itype(0.001))

    def stack(self, net, point, lower, upper, size=WIDTH):
        box = db.DBox(point.x - size / 2, point.y - size / 2, point.x + size / 2, point.y + size / 2)
        dv.via_stack(self.top, box, lower, upper)
        for index in range(dv.METALS.index(lower), dv.METALS.index(upper) + 1):
            self.shapes[dv.METALS[index]][net].insert(box.to_itype(0.001))

    def vertical(self, net, layer, x, y0, y1, width=WIDTH, edge=None):
        """A vertical wire, run on by half its width past both ends except an end at the macro's edge."""
        low, high = min(y0, y1) - width / 2, max(y0, y1) + width / 2
        if edge is not None:
            low, high = max(low, 0.0), min(high, edge)
        self.rect(net, layer, x - width / 2, low, x + width / 2, high)

    def horizontal(self, net, layer, y, x0, x1, width=WIDTH):
        self.rect(net, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def shorts(self, space=0.3):
        """Pairs of nets whose top-level shapes on one metal come closer than space."""
        found = []
        for layer, nets in self.shapes.items():
            names = sorted(nets)
            grown = {name: nets[name].merged().sized(int(space * 500)) for name in names}
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    if not (grown[first] & grown[second]).is_empty():
                        found.append((layer, first, second, (grown[first] & grown[second]).bbox().to_dtype(0.001)))
        return found


def channel_route(wiring, net, points, track, width=WIDTH):
    """Join ports through a met4 track: met3 from each port to the track, met4 along it.

    points are (point, metal) with metal met2 (a leaf's port, reached by a via2 stack) or met3 (a core
    port at the core's edge)."""
    for point, metal in points:
        if metal == "met2":
            wiring.stack(net, point, "met2", "met3", width)
        wiring.vertical(net, "met3", point.x, point.y, track, width, edge=max(point.y, track) if point.y == 0 else None)
    xs = sorted(point.x for point, _ in points)
    if xs[-1] - xs[0] > 1e-6:
        # drops closer than a cut array's width share one array on the track
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < width + 0.4:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            box = db.DBox(group[0] - width / 2, track - width / 2, group[-1] + width / 2, track + width / 2)
            dv.via_stack(wiring.top, box, "met3", "met4")
            for layer in ("met3", "met4"):
                wiring.shapes[layer][net].insert(box.to_itype(0.001))
        wiring.horizontal(net, "met4", track, xs[0], xs[-1], width)


def edge_pin(wiring, net, point, metal, edge_y):
    """A macro pin: met3 from a leaf port straight to the macro's edge, labelled there."""
    if metal == "met2":
        wiring.stack(net, point, "met2", "met3")
    wiring.vertical(net, "met3", point.x, point.y, edge_y, edge=max(edge_y, point.y))
    pin(wiring.top, net, point.x, edge_y, "met3")


def spread(cells, centres, left, right, gap=ROW_GAP):
    """x of each cell, centred on its wanted centre where it can be, kept in order, apart and within bounds."""
    widths = [cell.dbbox().width() for cell in cells]
    xs = [centre - width / 2 for centre, width in zip(centres, widths)]
    xs[0] = max(xs[0], left)
    for index in range(1, len(xs)):
        xs[index] = max(xs[index], xs[index - 1] + widths[index - 1] + gap)
    xs[-1] = min(xs[-1], right - widths[-1])
    for index in range(len(xs) - 2, -1, -1):
        xs[index] = min(xs[index], xs[index + 1] - widths[index] - gap)
    if xs[0] < left - 1e-6:
        raise ValueError("the row does not fit between the straps")
    return [dv.snap(x) for x in xs]


def clear_of(cell, rules, x, low, high, space=1.0):
    """The x nearest to x, between low and high, at which for each rule (port names, xs) none of those
    ports of cell lies within space of any of the xs."""
    found = ports(cell)
    pairs = [(point.x, other) for names, others in rules for name in names for point, _ in found[name] for other in others]
    for step in range(200):
        for candidate in (x + step * 0.25, x - step * 0.25):
            if low <= candidate <= high and all(abs(candidate + mine - other) >= space for mine, other in pairs):
                return dv.snap(candidate)
    raise ValueError(f"no place for {cell.name} clear of the other ports")


def rails(top, blocks, width):
    """A row's rails: vss along the bottom from strap to strap, vdd along the top of the tallest block,
    with each shorter block's vdd rail filled up to it. Returns the row's top."""
    bottom = blocks[0].box.bottom
    height = max(block.box.height() for block in blocks)
    row_top = bottom + height
    rail = clock_buffer.RAIL
    dv.rect(top, "met1", 0, bottom, width, bottom + rail)
    vdd_left, vdd_right = STRAPS["vdd"][0][0], width - STRAPS["vdd"][0][0]
    dv.rect(top, "met1", vdd_left, row_top - rail, vdd_right, row_top)
    # a shorter block's vdd rail hangs from the row's by a narrow strap at each end, which keeps the
    # joint narrower than the wide-metal spacing rules see
    for block in blocks:
        if block.box.top < row_top - 1e-6:
            for x in (block.box.left + HANGER / 2 + 0.2, block.box.right - HANGER / 2 - 0.2):
                dv.rect(top, "met1", x - HANGER / 2, block.box.top - 0.5, x + HANGER / 2, row_top - 0.5)
    for net, y in (("vss", bottom), ("vdd", row_top - rail)):
        for left, right in STRAPS[net]:
            for x0, x1 in ((left, right), (width - right, width - left)):
                dv.via_stack(top, db.DBox(x0 + 0.2, y + 0.1, x1 - 0.2, y + rail - 0.1), "met1", "met2")
    return row_top


def draw(layout):
    top = layout.create_cell("boophase")
    core_cell, core_box = core.draw(layout)
    width = core_box.width()
    left, right = INNER, width - INNER
    cells = {
        "bias": bias.draw(layout),
        "delay": clock_delay.draw(layout),
        "converter": cml_to_cmos.draw(layout),
        "flip_flop": capture_ff.draw(layout),
        "buffer": input_buffer.draw(layout),
    }
    core_ports = ports(core_cell)

    def core_x(name):
        return core_ports[name][0][0].x

    # converters under their comparators' outputs, the clock converter and delay line under the clock buffer
    converter_centres = [(core_x(f"c{k}p") + core_x(f"c{k}n")) / 2 for k in range(4)]
    clock_centre = (core_x("convp") + core_x("convn")) / 2
    row_a = [cells["converter"]] * 2 + [cells["converter"], cells["delay"]] + [cells["converter"]] * 2
    delay_width = cells["delay"].dbbox().width()
    converter_width = cells["converter"].dbbox().width()
    centres_a = converter_centres[:2] + [clock_centre, clock_centre + converter_width / 2 + ROW_GAP + delay_width / 2] + converter_centres[2:]
    xs_a = spread(row_a, centres_a, left, right)

    # flip-flops under their converters, the bias block between the two pairs
    flip_flop_centres = [xs_a[k] + converter_width / 2 for k in (0, 1, 4, 5)]
    row_b = [cells["flip_flop"]] * 2 + [cells["bias"]] + [cells["flip_flop"]] * 2
    centres_b = flip_flop_centres[:2] + [(flip_flop_centres[1] + flip_flop_centres[2]) / 2] + flip_flop_centres[2:]
    xs_b = spread(row_b, centres_b, left, right)
    # Every drop from the bias block crosses the middle channel, where the ports of row A drop to their
    # tracks too, and those to the core rise on past row A to the core's ports, so none may share an x
    # with any of those ports.
    row_a_ports = [x + point.x for cell, x in zip(row_a, xs_a) for name, points in ports(cell).items()
                   if name not in ("vdd", "vss") for point, _ in points]
    rising = ["ib_preamp", "ib_clock", "ib_buffer_i", "ib_buffer_q"] + [f"ib_comparator{k}" for k in range(4)]
    bounds = (xs_b[1] + cells["flip_flop"].dbbox().width() + ROW_GAP, xs_b[3] - cells["bias"].dbbox().width() - ROW_GAP)
    xs_b[2] = clear_of(cells["bias"], [(bias.OUTPUTS, row_a_ports),
                                       (rising, [core_x(name) for name in core_ports if name not in ("vdd", "vss")])],
                       xs_b[2], *bounds)

    # heights, from the bottom edge up
    middle_tracks, lower_tracks, upper_tracks = MIDDLE, LOWER, UPPER
    row_b_y = EDGE
    row_b_height = max(cell.dbbox().height() for cell in row_b)
    middle_y = row_b_y + row_b_height + 1.5
    row_a_y = dv.snap(middle_y + len(middle_tracks) * PITCH + 1.0)
    row_a_height = max(cell.dbbox().height() for cell in row_a)
    lower_y = row_a_y + row_a_height + 1.5
    core_y = dv.snap(lower_y + len(lower_tracks) * PITCH + 1.5 - core_box.bottom)
    upper_y = core_y + core_box.top + 1.5
    buffer_y = dv.snap(upper_y + len(upper_tracks) * PITCH + 1.0)
    buffer_height = cells["buffer"].dbbox().height()
    height = dv.snap(buffer_y + buffer_height + EDGE)

    def tracks(names, base):
        return {name: dv.snap(base + WIDTH / 2 + index * PITCH) for index, name in enumerate(names)}

    middle = tracks(middle_tracks, middle_y)
    lower = tracks(lower_tracks, lower_y)
    upper = tracks(upper_tracks, upper_y)

    # placement
    top.insert(db.DCellInstArray(core_cell.cell_index(), db.DTrans(db.DVector(0, core_y))))
    core_at = {name: [(point + db.DVector(0, core_y), metal) for point, metal in points] for name, points in core_ports.items()}
    a = [Block(top, cell, x, row_a_y) for cell, x in zip(row_a, xs_a)]
    b = [Block(top, cell, x, row_b_y) for cell, x in zip(row_b, xs_b)]
    converters = a[:2] + a[4:]
    clock_converter, delay = a[2], a[3]
    flip_flops = b[:2] + b[3:]
    bias_block = b[2]
    buffer_centres = [(core_x("bip") + core_x("bin")) / 2, (core_x("bqp") + core_x("bqn")) / 2]
    xs_buffer = spread([cells["buffer"]] * 2, buffer_centres, left, right)
    buffers = [Block(top, cells["buffer"], x, buffer_y) for x in xs_buffer]

    wiring = Wiring(top)

    def at(block, name):
        return block.ports[name][0]

    # middle channel: bias to the converters, converters to the flip-flops and the delay line, clk_out
    for k, converter in enumerate(converters):
        channel_route(wiring, f"ib_converter{k}", [at(bias_block, f"ib_converter{k}"), at(converter, "ibias")], middle[f"ib_converter{k}"])
        channel_route(wiring, f"d{k}", [at(converter, "out"), at(flip_flops[k], "d")], middle[f"d{k}"])
    channel_route(wiring, "ib_converter_clock", [at(bias_block, "ib_converter_clock"), at(clock_converter, "ibias")], middle["ib_converter_clock"])
    channel_route(wiring, "clk_early", [at(clock_converter, "out"), at(delay, "in")], middle["clk_early"])
    # clk_out leaves through the gap between the first pair of flip-flops and the bias block
    pin_x = dv.snap((b[1].box.right + bias_block.box.left) / 2)
    clk_out = [at(delay, "out"), (db.DPoint(pin_x, 0.0), "met3")] + [at(flip_flop, "clk") for flip_flop in flip_flops]
    channel_route(wiring, "clk_out", clk_out, middle["clk_out"])
    pin(top, "clk_out", pin_x, 0.0, "met3")

    # Lower channel: core to converters, bias to the core. Each pair takes its two tracks in the order
    # in which the drop from the core on the lower track stays clear of the rise to the upper one.
    pairs = [(f"c{k}", converter) for k, converter in enumerate(converters)] + [("conv", clock_converter)]
    for prefix, converter in pairs:
        low, high = sorted(lower[prefix + side] for side in "pn")
        ends = {side: (core_at[prefix + side][0], at(converter, "in" + side)) for side in "pn"}
        order = "pn" if abs(ends["n"][1][0].x - ends["p"][0][0].x) >= 1.0 else "np"
        for side, track in zip(order, (low, high)):
            channel_route(wiring, prefix + side, list(ends[side]), track)
    for name in ["ib_preamp", "ib_clock"] + [f"ib_comparator{k}" for k in range(4)]:
        channel_route(wiring, name, [at(bias_block, name), core_at[name][0]], lower[name])

    # the clock pair comes down the left edge on met4 over the vss strap, to the clock buffer's ports
    for name, x in CLOCK_X.items():
        target = core_at[name][0][0]
        wiring.vertical(name, "met4", x, lower[name], height, CLOCK, edge=height)
        wiring.horizontal(name, "met4", lower[name], x, target.x, CLOCK)
        wiring.stack(name, db.DPoint(target.x, lower[name]), "met3", "met4", CLOCK)
        wiring.vertical(name, "met3", target.x, lower[name], target.y, CLOCK)
        pin(top, name, x, height, "met4", CLOCK)

    # the buffers' bias goes up the sides on met4 over the vdd straps
    for name, x, buffer in (("ib_buffer_i", BUFFER_BIAS_X, buffers[0]), ("ib_buffer_q", width - BUFFER_BIAS_X, buffers[1])):
        point, metal = at(bias_block, name)
        wiring.stack(name, point, "met2", "met3")
        wiring.vertical(name, "met3", point.x, point.y, lower[name])
        wiring.stack(name, db.DPoint(point.x, lower[name]), "met3", "met4")
        wiring.horizontal(name, "met4", lower[name], point.x, x)
        wiring.vertical(name, "met4", x, lower[name], upper[name])
        target, _ = at(buffer, "ibias")
        wiring.horizontal(name, "met4", upper[name], x, target.x)
        wiring.stack(name, db.DPoint(target.x, upper[name]), "met3", "met4")
        wiring.vertical(name, "met3", target.x, upper[name], target.y)
        wiring.stack(name, target, "met2", "met3")

    # upper channel: buffers to the core
    for buffer, (plus, minus) in zip(buffers, (("bip", "bin"), ("bqp", "bqn"))):
        channel_route(wiring, plus, [at(buffer, "outp"), core_at[plus][0]], upper[plus])
        channel_route(wiring, minus, [at(buffer, "outn"), core_at[minus][0]], upper[minus])

    # pins: inputs on the top edge, codes, clk_out and iref on the bottom edge
    for buffer, (plus, minus) in zip(buffers, (("i_p", "i_n"), ("q_p", "q_n"))):
        edge_pin(wiring, plus, *at(buffer, "inp"), height)
        edge_pin(wiring, minus, *at(buffer, "inn"), height)
    for k, flip_flop in enumerate(flip_flops):
        edge_pin(wiring, f"code{k}", *at(flip_flop, "q"), 0.0)
    edge_pin(wiring, "iref", *at(bias_block, "iref"), 0.0)

    # supplies: straps over the whole height, labelled at both edges, and the rails of each row
    # the core carries its own stretch of each strap, with its own cuts
    core_bottom, core_top = core_y, core_y + core_box.top
    for net, columns in STRAPS.items():
        for x0, x1 in columns:
            for left_x, right_x in ((x0, x1), (width - x1, width - x0)):
                for low, high in ((0.0, core_bottom), (core_top, height)):
                    for layer in ("met2", "met3"):
                        dv.rect(top, layer, left_x, low, right_x, high)
                    inset = (0.0, 0.4) if low == 0.0 else (0.4, 0.0)
                    dv.via_stack(top, db.DBox(left_x, low + inset[0], right_x, high - inset[1]), "met2", "met3")
                for y in (0.0, height):
                    pin(top, net, (left_x + right_x) / 2, y, "met3", right_x - left_x)
    for blocks in (a, b, buffers):
        rails(top, blocks, width)

    found = wiring.shorts()
    if found:
        for layer, first, second, box in found:
            print(f"{layer}: {first} and {second} meet near {box}")
        raise SystemExit("top-level routes short two nets")
    return top, db.DBox(0, 0, width, height)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    _, box = draw(layout)
    layout.write(str(OUT / "boophase.gds"))
    print(f"boophase {box.width():.2f} x {box.height():.2f} um written to {OUT / 'boophase.gds'}")

    # every block alone too, for its own rule and netlist checks
    for name, module in (("core", core), ("preamp", preamp), ("comparator", comparator), ("clock_buffer", clock_buffer),
                         ("bias", bias), ("clock_delay", clock_delay), ("cml_to_cmos", cml_to_cmos),
                         ("capture_ff", capture_ff), ("input_buffer", input_buffer)):
        single = db.Layout()
        single.dbu = 0.001
        module.draw(single)
        single.write(str(OUT / f"{name}.gds"))


if __name__ == "__main__":
    main()
