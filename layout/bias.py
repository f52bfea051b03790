import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

# sizes of circuits/bias.sp: w, l, nf
DIODE_N = (8, 1, 2)
MIRROR_N = (8, 1, 2)
DIODE_P = (40, 1, 4)
MIRROR_P = (20, 1, 2)
# mirror outputs from left to right, the pmos diode in the middle of the row
OUTPUTS = [
    "ib_buffer_i", "ib_comparator0", "ib_comparator1", "ib_converter0", "ib_converter1", "ib_preamp",
    "ib_converter_clock", "ib_clock", "ib_converter2", "ib_converter3", "ib_comparator2", "ib_comparator3", "ib_buffer_q",
]
DIODE_AT = 6
RAIL = 2.8
TRACK = 0.5
N_DIFF = 3.94
GATE_Y = 9.6
P_DIFF = 21.0
HEIGHT = P_DIFF + 0.24 + RAIL
GAP = 0.6
EDGE = 1.0


def _stack(cell, box):
    return dv.via_stack(cell, box, "met1", "met2")


def draw(layout):
    cell = layout.create_cell("bias")

    # pmos row: mirrors either side of the diode
    x = EDGE
    mirrors = {}
    names = OUTPUTS[:DIODE_AT] + ["pg"] + OUTPUTS[DIODE_AT:]
    for name in names:
        size = DIODE_P if name == "pg" else MIRROR_P
        terminals, box = dv.cmos_row(cell, f"bias_{name}", x, P_DIFF, *size, p=True, lvt=True)
        mirrors[name] = terminals
        x = box.right + GAP
    width = x - GAP + EDGE

    # nmos diode on iref and the mirror that feeds the pmos diode
    diode, diode_box = dv.cmos_row(cell, "bias_iref", EDGE + 1.2, N_DIFF, *DIODE_N)
    mirror, _ = dv.cmos_row(cell, "bias_pg", diode_box.right + 1.6, N_DIFF, *MIRROR_N)

    # rails and taps
    finger = max(DIODE_P[0] / DIODE_P[2], MIRROR_P[0] / MIRROR_P[2])
    dv.cmos_frame(cell, width, HEIGHT, P_DIFF - finger - 0.18, RAIL)
    for row in (diode, mirror):
        dv.rect(cell, "met1", row["s"].left, RAIL - 0.2, row["s"].right, row["s"].top)

    # gate line pg under the pmos row, fed by the nmos mirror and the pmos diode's drain
    dv.rect(cell, "met1", 0.5, GATE_Y - TRACK / 2, width - 0.5, GATE_Y + TRACK / 2)
    for terminals in mirrors.values():
        pad = terminals["g"]
        dv.rect(cell, "met1", pad.left, GATE_Y, pad.right, pad.top)
    drain = mirrors["pg"]["d"]
    dv.rect(cell, "met1", drain.left, GATE_Y, drain.right, drain.top)
    drain = mirror["d"]
    dv.rect(cell, "met1", drain.right - 1.0, drain.bottom, drain.right, GATE_Y)

    # iref: the nmos diode's drain to its gate, both gates joined on met2, the port at the left
    pad = diode["g"]
    dv.rect(cell, "met1", diode["d"].right - 0.2, pad.bottom, pad.right, pad.top)
    iref_y = pad.center().y
    for gate in (diode["g"], mirror["g"]):
        centre = gate.center()
        _stack(cell, db.DBox(gate.left, centre.y - TRACK / 2, gate.right, centre.y + TRACK / 2))
    dv.rect(cell, "met2", 0.5, iref_y - TRACK / 2, mirror["g"].right, iref_y + TRACK / 2)
    dv.port(cell, "iref", 0.95, iref_y)

    # mirror outputs: a port on each drain bus
    for name in OUTPUTS:
        bus = mirrors[name]["d"]
        x = bus.center().x
        _stack(cell, db.DBox(x - 0.45, bus.bottom, x + 0.45, bus.top))
        dv.port(cell, name, x, bus.center().y)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parent.parent / "build" / "layout" / "bias.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
