import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clock_buffer
import comparator
import core
import devices as dv
import preamp

# the bias block's mirror output into each block's diode
REFERENCE = 50e-6
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def kit_resistances(path=TECH):
    """Sheet resistance of each metal and resistance of each via cut, ohm, at the kit's high-resistance corner."""
    sheets, cuts = defaultdict(float), defaultdict(float)
    names = {"allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4"}
    vias = {"m2c": "via", "m3c": "via2", "via3": "via3"}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*resist\s+\((\w+)\)/\w+\s+(\d+)", line)
        if found and found.group(1) in names:
            name = names[found.group(1)]
            sheets[name] = max(sheets[name], int(found.group(2)) / 1000)
        found = re.match(r"\s*contact\s+(\w+)\s+(\d+)", line)
        if found and found.group(1) in vias:
            name = vias[found.group(1)]
            cuts[name] = max(cuts[name], int(found.group(2)) / 1000)
    return dict(sheets), dict(cuts)


def parallel(sheets, layers):
    return 1 / sum(1 / sheets[layer] for layer in layers)


def cut_count(width, height, metal):
    _, size, space, enclosure = dv.CUTS[metal]
    count = [max(0, math.floor((span - 2 * enclosure + space) / (size + space))) for span in (width, height)]
    return count[0] * count[1]


def currents():
    """Static current of every tapped device, A, from the mirror ratios of the drawn sizes."""
    p, c, b = preamp.SIZES, comparator.SIZES, clock_buffer.SIZES
    unit = REFERENCE * p["tail"]["w"] / p["diode"]["w"]
    gain = REFERENCE * p["gain_tail"]["w"] / p["diode"]["w"]
    master = REFERENCE * c["xm7"][0] / c["xm15"][0]
    slave = REFERENCE * c["xm14"][0] / c["xm15"][0]
    first = REFERENCE * b["xm3"][0] / b["xm7"][0]
    second = REFERENCE * b["xm6"][0] / b["xm7"][0]
    return {
        "tail": unit, "diode": REFERENCE, "gain_tail": gain, "load": unit, "gain_load": gain / 2,
        "tails": (master + slave) / 2, "master_load": master / 2, "slave_load": slave / 2,
        "stage1_tail": first, "stage2_tail_half": second / 2, "stage1_load": first / 2, "shift": second,
    }


class Network:
    """A resistor network solved by nodal analysis, with some nodes held at 0 V."""

    def __init__(self):
        self.index = {}
        self.resistors = []
        self.sources = defaultdict(float)
        self.held = set()

    def node(self, key):
        return self.index.setdefault(key, len(self.index))

    def resistor(self, a, b, ohms):
        self.resistors.append((self.node(a), self.node(b), ohms))

    def inject(self, key, amps):
        self.sources[self.node(key)] += amps

    def solve(self):
        size = len(self.index)
        conductance = np.zeros((size, size))
        for a, b, ohms in self.resistors:
            g = 1 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
        current = np.zeros(size)
        for key, amps in self.sources.items():
            current[key] = amps
        free = [k for k in range(size) if k not in self.held]
        voltage = np.zeros(size)
        voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
        return {key: voltage[k] for key, k in self.index.items()}


def estimate(feed="foot"):
    """Rise of vss and drop of vdd at every tap, V, with the straps fed at their foot or held along their length."""
    layout = db.Layout()
    layout.dbu = 0.001
    supply = {}
    core.draw(layout, supply)
    sheets, cuts = kit_resistances()
    amps = currents()
    strap_sheet = parallel(sheets, core.STRAP_LAYERS)
    results = {}
    for net in ("vdd", "vss"):
        network = Network()
        rails = [rail for rail in supply["rails"] if rail["net"] == net]
        straps = [strap for strap in supply["straps"] if strap["net"] == net]
        points = defaultdict(set)

        # taps on the rail of their row
        placed_taps = []
        for tap in supply["taps"]:
            if tap["net"] != net:
                continue
            row = {"preamp": "preamp", "comparator": "comparators"}.get(tap["block"])
            if row is None:
                row = "comparators" if net == "vss" else "clock_buffer"
            placed_taps.append((row, tap))
            points[row].add(tap["x"])

        # straps: met2 and met3 columns, each joined to every rail of its net by a via array
        for number, strap in enumerate(straps):
            x = (strap["left"] + strap["right"]) / 2
            heights = sorted([0.0] + [rail["y"] for rail in rails if rail["left"] <= x <= rail["right"]])
            strap_width = strap["right"] - strap["left"]
            for low, high in zip(heights, heights[1:]):
                network.resistor(("strap", number, low), ("strap", number, high), strap_sheet * (high - low) / strap_width)
            if feed == "foot":
                network.held.add(network.node(("strap", number, 0.0)))
            else:
                network.held.update(network.node(("strap", number, y)) for y in heights)
            for rail in rails:
                if rail["left"] <= x <= rail["right"]:
                    count = cut_count(strap_width - 0.4, rail["width"] - 0.2, "met1")
                    network.resistor(("strap", number, rail["y"]), (rail["row"], x), cuts["via"] / count)
                    points[rail["row"]].add(x)

        # the buffer's vdd rail hangs from the row's by two met1 links
        if net == "vdd":
            for link in supply["links"]:
                network.resistor(("clock_buffer", link["x"]), ("comparators", link["x"]),
                                 sheets["met1"] * (link["top"] - link["bottom"]) / link["width"])
                points["clock_buffer"].add(link["x"])
                points["comparators"].add(link["x"])

        # rails, met1 segments between neighbouring points
        for rail in rails:
            xs = sorted(points[rail["row"]])
            for left, right in zip(xs, xs[1:]):
                network.resistor((rail["row"], left), (rail["row"], right), sheets["met1"] * (right - left) / rail["width"])

        for row, tap in placed_taps:
            kind = tap["device"].split()[0]
            network.inject((row, tap["x"]), amps[kind])
        voltage = network.solve()
        results[net] = [(row, tap, abs(voltage[(row, tap["x"])])) for row, tap in placed_taps]
        results[net + " rails"] = {key: abs(value) for key, value in voltage.items() if key[0] != "strap"}
    return results, sheets, cuts, amps


PAIRS = (
    [("preamp", 0, f"shared loads s{k}", f"load s{k}p", f"load s{k}n") for k in range(4)]
    + [("preamp", 0, f"gain-stage loads o{k}", f"gain_load o{k}p", f"gain_load o{k}n") for k in range(4)]
    + [("comparator", 1 + k, f"comparator {k} master loads", "master_load p", "master_load n") for k in range(4)]
    + [("comparator", 1 + k, f"comparator {k} slave loads", "slave_load p", "slave_load n") for k in range(4)]
    + [("clock_buffer", 5, "clock buffer stage 1 loads", "stage1_load p", "stage1_load n")]
)


def figures(feed="foot"):
    """Tail pairs of each channel, load pairs and the largest excursion of each row's rails, V."""
    results, sheets, cuts, amps = estimate(feed)

    def level(net, block, index, device):
        return next(volts for row, tap, volts in results[net]
                    if tap["block"] == block and tap["index"] == index and tap["device"] == device)

    tails = {f"channel {k} tails": tuple(level("vss", "preamp", 0, f"tail {2 * k + side}") for side in (0, 1)) for k in range(4)}
    pairs = {name: (level("vdd", block, index, first), level("vdd", block, index, second))
             for block, index, name, first, second in PAIRS}
    rows = {}
    for net in ("vdd", "vss"):
        for key, volts in results[net + " rails"].items():
            rows[(key[0], net)] = max(rows.get((key[0], net), 0.0), volts)
    return {"tails": tails, "pairs": pairs, "rows": rows, "sheets": sheets, "cuts": cuts, "currents": amps}


def report(feed):
    found = figures(feed)
    print("straps fed at their foot" if feed == "foot" else "straps held at the supply along their length")
    print("kit, high-resistance corner: " + ", ".join(f"{name} {value * 1000:.0f} mohm/sq" for name, value in sorted(found["sheets"].items()))
          + ", " + ", ".join(f"{name} {value:.1f} ohm a cut" for name, value in sorted(found["cuts"].items())))
    print("currents: " + ", ".join(f"{name} {value * 1e3:.3f} mA" for name, value in found["currents"].items()))
    for name, (a, b) in found["tails"].items():
        print(f"{name:30s} vss rise {a * 1e3:6.3f} and {b * 1e3:6.3f} mV, difference {abs(a - b) * 1e6:6.1f} uV")
    for name, (a, b) in found["pairs"].items():
        print(f"{name:30s} vdd drop {a * 1e3:6.3f} and {b * 1e3:6.3f} mV, difference {abs(a - b) * 1e3:6.3f} mV")
    for (row, net), volts in sorted(found["rows"].items()):
        print(f"{row:12s} {net} rail, largest {'drop' if net == 'vdd' else 'rise'} {volts * 1e3:6.3f} mV")
    tail = max(abs(a - b) for a, b in found["tails"].values())
    pair = max(found["pairs"].items(), key=lambda item: abs(item[1][0] - item[1][1]))
    print(f"worst between two tails of one channel {tail * 1e6:.1f} uV, between the two loads of a pair "
          f"{abs(pair[1][0] - pair[1][1]) * 1e3:.3f} mV ({pair[0]})")


def buffer_loads():
    """Drop on the macro's buffer-row vdd rail at each input buffer's load strips, V, with the row's
    straps held at the supply: the strips of each side are read from the drawn macro, each carrying
    a quarter of its side's 0.75 mA into the rail at its centre."""
    import macro
    import input_buffer

    layout = db.Layout()
    layout.dbu = 0.001
    top, box = macro.draw(layout)
    sheets, _ = kit_resistances()
    strips = []
    buffer = layout.cell("input_buffer")
    bodies = sorted((shape.bbox().to_dtype(layout.dbu) for shape in
                     db.Region(buffer.begin_shapes_rec(layout.layer(*dv.LAYERS["polyres"]))).each()
                     if shape.bbox().to_dtype(layout.dbu).height() > 20), key=lambda body: body.left)
    sides = input_buffer.LOADS * 2
    for index, instance in enumerate(sorted((i for i in top.each_inst() if i.cell.name == "input_buffer"),
                                            key=lambda i: i.dcplx_trans.disp.x)):
        for body, side in zip(bodies, sides):
            strips.append((index, side, instance.dcplx_trans.disp.x + body.center().x))
    straps = [(left + right) / 2 for left, right in macro.STRAPS["vdd"]]
    straps += [box.width() - x for x in straps]
    network = Network()
    xs = sorted(set(straps + [x for _, _, x in strips]))
    ohms = sheets["met1"] / clock_buffer.RAIL
    for left, right in zip(xs, xs[1:]):
        network.resistor(left, right, ohms * (right - left))
    network.held.update(network.node(x) for x in straps)
    for _, _, x in strips:
        network.inject(x, -0.75e-3 / 4)
    voltage = network.solve()
    found = {}
    for index in sorted({index for index, _, _ in strips}):
        levels = {side: np.mean([voltage[x] for i, s, x in strips if i == index and s == side]) for side in ("outp", "outn")}
        found[index] = (levels["outp"], levels["outn"], min(voltage[x] for i, _, x in strips if i == index))
    return found


if __name__ == "__main__":
    if sys.argv[1:] == ["buffers"]:
        for index, (outp, outn, lowest) in buffer_loads().items():
            print(f"input buffer {'IQ'[index]}: mean drop at the outp strips {-outp * 1e3:.3f} mV, at the outn strips "
                  f"{-outn * 1e3:.3f} mV, difference {abs(outp - outn) * 1e6:.1f} uV, largest drop {-lowest * 1e3:.2f} mV")
        sys.exit()
    for mode in sys.argv[1:] or ["held", "foot"]:
        report(mode)
        print()
