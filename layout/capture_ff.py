import math
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

# sizes of circuits/capture_ff.sp: w, l, nf
SIZES = {
    "xm1n": (1.2, 0.15, 1),
    "xm1p": (2.4, 0.15, 2),
    "xm2n": (0.8, 0.15, 1),
    "xm2p": (1.6, 0.15, 1),
    "xm3n": (1, 0.15, 1),
    "xm3p": (1, 0.15, 1),
    "xm4n": (2, 0.15, 1),
    "xm4p": (4, 0.15, 2),
    "xm5n": (0.42, 0.15, 1),
    "xm5p": (0.42, 0.15, 1),
    "xm6n": (0.42, 0.15, 1),
    "xm6p": (0.42, 0.15, 1),
    "xm7n": (2, 0.15, 1),
    "xm7p": (2, 0.15, 1),
    "xm8n": (0.42, 0.15, 1),
    "xm8p": (0.42, 0.15, 1),
    "xm9n": (0.42, 0.15, 1),
    "xm9p": (0.42, 0.15, 1),
    "xm10n": (0.42, 0.15, 1),
    "xm10p": (0.42, 0.15, 1),
    "xm11n": (2, 0.15, 1),
    "xm11p": (4, 0.15, 2),
}

# stages from left to right, each an n device under a p device: an inverter gives (gate, output),
# a transmission gate (n gate, p gate, outer net, inner net), the inner net on the drain column
STAGES = [
    ("xm5", ("master_b", "master_hold")),
    ("xm4", ("master", "master_b")),
    ("xm3", ("clkn", "clkp", "d", "master")),
    ("xm6", ("clkp", "clkn", "master_hold", "master")),
    ("xm1", ("clk", "clkn")),
    ("xm2", ("clkn", "clkp")),
    ("xm7", ("clkp", "clkn", "master_b", "slave")),
    ("xm10", ("clkn", "clkp", "slave_hold", "slave")),
    ("xm11", ("slave", "q")),
    ("xm8", ("slave", "slave_b")),
    ("xm9", ("slave_b", "slave_hold")),
]

RAIL = 2.8
PORT = 0.8
# contacted source and drain pitch at l = 0.15
PITCH = 0.44
TRACK = 0.26
LEVEL_PITCH = 0.46
STAGE_GAP = 0.3
TRACK_GAP = 0.4
# the clk port at the left edge keeps 0.5 um from the first stage's met2
FIRST_STAGE = 1.6
EDGE = 0.4
# transmission-gate sources carry signals, so the diffusion keeps clear of the rails
RAIL_CLEARANCE = 0.3
HEAD = 0.185


def box(cell, layer, left, bottom, right, top):
    return dv.rect(cell, layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def cuts(cell, layer, left, bottom, right, top, size, space):
    # centred array of square cuts inside an area
    def count(span):
        return max(0, int(math.floor((span + space) / (size + space) + 1e-9)))

    columns, rows = count(right - left), count(top - bottom)
    pitch = size + space
    x0 = dv.snap((left + right) / 2 - (columns * pitch - space) / 2)
    y0 = dv.snap((bottom + top) / 2 - (rows * pitch - space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = dv.snap(x0 + i * pitch), dv.snap(y0 + j * pitch)
            dv.rect(cell, layer, x, y, x + size, y + size)


def via(cell, x, y):
    # met1 to met2, landings tall along y
    dv.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    dv.rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    dv.rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def head(cell, x, y):
    """Poly contact with li1, met1 and a via up to the met2 track at y."""
    box(cell, "poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "li1", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "npc", x - HEAD, y - HEAD, x + HEAD, y + HEAD)
    via(cell, x, y)


class Device:
    def __init__(self, name, x, bottom, top):
        nf = SIZES[name][2]
        self.columns = [dv.snap(x + k * PITCH) for k in range(nf + 1)]
        self.gates = [column + 0.145 for column in self.columns[:-1]]
        self.bottom, self.top = bottom, top


def device(cell, name, x, edge, upper=False):
    """Source and drain columns from x at PITCH, diffusion from edge up, or down from edge if upper."""
    w, _, nf = SIZES[name]
    width = dv.snap(w / nf)
    bottom, top = (edge - width, edge) if upper else (edge, edge + width)
    found = Device(name, x, bottom, top)
    box(cell, "diff", found.columns[0] - 0.145, bottom, found.columns[-1] + 0.145, top)
    for column in found.columns:
        box(cell, "li1", column - 0.085, bottom, column + 0.085, top)
        cuts(cell, "licon", column - 0.085, bottom + 0.08, column + 0.085, top - 0.08, 0.17, 0.17)
        cuts(cell, "mcon", column - 0.085, bottom + 0.06, column + 0.085, top - 0.06, 0.17, 0.19)
        box(cell, "met1", column - 0.115, bottom, column + 0.115, top)
    return found


def draw(layout):
    cell = layout.create_cell("capture_ff")

    def width_of(name):
        w, _, nf = SIZES[name]
        return w / nf

    n_edge = RAIL + RAIL_CLEARANCE
    n_top = n_edge + max(width_of(name + "n") for name, _ in STAGES)
    p_span = max(width_of(name + "p") for name, _ in STAGES)
    n_bar = n_top + 0.075

    # first source column of each stage
    x = FIRST_STAGE
    stages = []
    for name, nets in STAGES:
        columns = max(SIZES[name + side][2] for side in "np")
        gate = len(nets) == 4
        first = x + (PITCH + HEAD if gate else HEAD)
        stages.append((name, nets, first))
        last = first + columns * PITCH
        x = last + (PITCH + HEAD if gate else 0.145) + STAGE_GAP
    extent = x - STAGE_GAP

    # taps of each net: gate heads and the middle columns that cross the channel
    taps = {}

    def tap(net, x):
        taps.setdefault(net, []).append(x)

    for name, nets, x0 in stages:
        count = max(SIZES[name + side][2] for side in "np")
        columns = [x0 + k * PITCH for k in range(count + 1)]
        if len(nets) == 4:
            gate_n, gate_p, outer, inner = nets
            tap(gate_n, columns[-1] + PITCH)
            tap(gate_p, columns[0] - PITCH)
            for k, column in enumerate(columns):
                tap(inner if k % 2 else outer, column)
        else:
            gate, output = nets
            tap(gate, columns[0])
            tap(output, columns[1])
    tap("clk", PORT / 2)
    # d and q leave their stages straight for their ports
    for net in ("d", "q"):
        del taps[net]

    # channel levels, packed from the left
    levels, ends = {}, []
    for net in sorted(taps, key=lambda net: min(taps[net])):
        xs = taps[net]
        left = min(xs) - 0.16
        for level, end in enumerate(ends):
            if end + TRACK_GAP <= left:
                break
        else:
            level = len(ends)
            ends.append(0)
        ends[level] = max(xs) + 0.16
        levels[net] = level
    first_track = n_bar + 0.15 + 0.21 + 0.165
    track_y = {net: first_track + level * LEVEL_PITCH for net, level in levels.items()}
    last_track = first_track + (len(ends) - 1) * LEVEL_PITCH
    p_bar = last_track + 0.165 + 0.21
    p_bottom = p_bar + 0.15 + 0.075
    p_edge = p_bottom + p_span
    height = dv.snap(p_edge + RAIL_CLEARANCE + RAIL)

    # devices, gates and the columns across the channel
    for name, nets, x0 in stages:
        lower = device(cell, name + "n", x0, n_edge)
        upper = device(cell, name + "p", x0, p_edge, upper=True)
        if len(nets) == 4:
            gate_n, gate_p, outer, inner = nets
            head_n = lower.columns[-1] + PITCH
            head_p = upper.columns[0] - PITCH
            for gate in lower.gates:
                box(cell, "poly", gate, lower.bottom - 0.13, gate + 0.15, n_bar + 0.15)
            box(cell, "poly", lower.gates[0], n_bar, head_n + 0.075, n_bar + 0.15)
            box(cell, "poly", head_n - 0.075, n_bar, head_n + 0.075, track_y[gate_n])
            head(cell, head_n, track_y[gate_n])
            for gate in upper.gates:
                box(cell, "poly", gate, p_bar, gate + 0.15, upper.top + 0.13)
            box(cell, "poly", head_p - 0.075, p_bar, upper.gates[-1] + 0.15, p_bar + 0.15)
            box(cell, "poly", head_p - 0.075, track_y[gate_p], head_p + 0.075, p_bar + 0.15)
            head(cell, head_p, track_y[gate_p])
            for k, column in enumerate(lower.columns):
                net = inner if k % 2 else outer
                box(cell, "met1", column - 0.115, lower.top, column + 0.115, upper.bottom)
                if net in track_y:
                    via(cell, column, track_y[net])
            if outer == "d":
                # d leaves upwards from the p device's first column
                column = upper.columns[0]
                y = (upper.bottom + upper.top) / 2
                via(cell, column, y)
                box(cell, "met2", column - 0.13, y, column + 0.13, height - PORT / 2)
                port(cell, "d", column, height - PORT / 2)
        else:
            gate, output = nets
            y = track_y[gate]
            fingers = max(len(lower.gates), len(upper.gates))
            for k in range(fingers):
                left = x0 + k * PITCH + 0.145
                low = lower.bottom - 0.13 if k < len(lower.gates) else y
                high = upper.top + 0.13 if k < len(upper.gates) else y
                box(cell, "poly", left, low, left + 0.15, high)
            box(cell, "poly", x0, y - 0.165, x0 + (fingers - 1) * PITCH + 0.295, y + 0.165)
            head(cell, x0, y)
            drain = lower.columns[1]
            box(cell, "met1", drain - 0.115, lower.top, drain + 0.115, upper.bottom)
            if output in track_y:
                via(cell, drain, track_y[output])
            # sources to the rails
            for column in lower.columns[::2]:
                box(cell, "met1", column - 0.115, RAIL - 0.2, column + 0.115, lower.bottom)
            for column in upper.columns[::2]:
                box(cell, "met1", column - 0.115, upper.top, column + 0.115, height - RAIL + 0.2)
            if output == "q":
                # q leaves downwards from the n device's drain
                y = (lower.bottom + lower.top) / 2
                via(cell, drain, y)
                box(cell, "met2", drain - 0.13, PORT / 2, drain + 0.13, y)
                port(cell, "q", drain, PORT / 2)

    # tracks
    for net, xs in taps.items():
        y = track_y[net]
        box(cell, "met2", min(xs) - 0.16, y - TRACK / 2, max(xs) + 0.16, y + TRACK / 2)
    port(cell, "clk", PORT / 2, track_y["clk"])

    # implants, well, taps and rails
    width = dv.snap(extent + 2 * EDGE)
    box(cell, "nsdm", FIRST_STAGE - EDGE, n_edge - 0.125, extent + EDGE, n_top + 0.125)
    box(cell, "psdm", FIRST_STAGE - EDGE, p_bottom - 0.125, extent + EDGE, p_edge + 0.125)
    tap = db.DBox(EDGE, height - RAIL + 0.6, width - EDGE, height - 0.6)
    box(cell, "nwell", 0, p_bottom - 0.18, width, tap.top + 0.18)
    dv.ntap_bar(cell, tap)
    dv.tap_bar(cell, db.DBox(EDGE, 0.6, width - EDGE, RAIL - 0.6))
    vss = box(cell, "met1", 0, 0, width, RAIL)
    vdd = box(cell, "met1", 0, height - RAIL, width, height)
    dv.label(cell, "vss", vss.center().x, vss.center().y)
    dv.label(cell, "vdd", vdd.center().x, vdd.center().y)
    return cell


def port(cell, name, x, y):
    area = box(cell, "met2", x - PORT / 2, y - PORT / 2, x + PORT / 2, y + PORT / 2)
    dv.label(cell, name, x, y, "met2")
    return area


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    target = Path(__file__).resolve().parent.parent / "build" / "layout" / "capture_ff.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    area = cell.dbbox()
    print(f"{target}: {area.width():.3f} x {area.height():.3f} um")


if __name__ == "__main__":
    main()
