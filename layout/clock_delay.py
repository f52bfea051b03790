import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

# sizes of circuits/clock_delay.sp, one (nfet, pfet) pair a stage: w, l, nf
STAGES = [
    ((0.84, 0.2, 1), (1.68, 0.2, 1)),
    ((0.84, 0.2, 1), (1.68, 0.2, 1)),
    ((1, 0.15, 1), (2, 0.15, 1)),
    ((4, 0.15, 2), (8, 0.15, 4)),
]
RAIL = 2.8
TRACK = 0.5
# n diffusions start here; the source buses reach down into the vss rail
N_DIFF = 3.94
# p diffusions end here; the source buses reach up into the vdd rail
P_DIFF = 10.76
HEIGHT = 13.8
# two met2 tracks between the rows, so that neighbouring links never share one
TRACKS = (7.0, 7.8)
STAGE_GAP = 1.0
EDGE = 1.2


def draw(layout):
    cell = layout.create_cell("clock_delay")
    x = EDGE + 1.0
    stages = []
    for index, (n_size, p_size) in enumerate(STAGES):
        n, n_box = dv.cmos_row(cell, f"clock_delay_n{index + 1}", x, N_DIFF, *n_size)
        p, p_box = dv.cmos_row(cell, f"clock_delay_p{index + 1}", x, P_DIFF, *p_size, p=True)
        stages.append((n, p))
        x = max(n_box.right, p_box.right) + STAGE_GAP
    width = x - STAGE_GAP + EDGE + 1.0

    # rails, with the substrate and well taps under them
    well_bottom = min(P_DIFF - p_size[0] / p_size[2] for _, p_size in STAGES) - 0.18
    dv.cmos_frame(cell, width, HEIGHT, well_bottom, RAIL)

    # sources into the rails
    for n, p in stages:
        dv.rect(cell, "met1", n["s"].left, RAIL - 0.2, n["s"].right, n["s"].top)
        dv.rect(cell, "met1", p["s"].left, p["s"].bottom, p["s"].right, HEIGHT - RAIL + 0.2)

    # each stage: gates joined beside the row, drains joined across it
    outputs, gates = [], []
    for n, p in stages:
        gate_x = max(n["g"].center().x, p["g"].center().x)
        for pad in (n["g"], p["g"]):
            dv.rect(cell, "met1", pad.left, pad.bottom, gate_x + TRACK / 2, pad.top)
        dv.rect(cell, "met1", gate_x - TRACK / 2, n["g"].bottom, gate_x + TRACK / 2, p["g"].top)
        drain_x = n["d"].left + 0.4
        dv.rect(cell, "met1", drain_x - TRACK / 2, n["d"].bottom, drain_x + TRACK / 2, p["d"].top)
        outputs.append(drain_x)
        gates.append(gate_x)

    # stage to stage on met2 across the gap between the rows
    def stack(x, y):
        dv.via_stack(cell, db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2), "met1", "met2")

    for index, (drain_x, gate_x) in enumerate(zip(outputs, gates[1:])):
        y = TRACKS[index % 2]
        dv.rect(cell, "met2", drain_x - TRACK / 2, y - TRACK / 2, gate_x + TRACK / 2, y + TRACK / 2)
        stack(drain_x, y)
        stack(gate_x, y)

    # ports at the row ends, on the track that the first and last links leave free
    y = TRACKS[1]
    for name, x, port_x in (("in", gates[0], 0.5), ("out", outputs[-1], width - 0.5)):
        dv.rect(cell, "met2", min(x, port_x) - TRACK / 2, y - TRACK / 2, max(x, port_x) + TRACK / 2, y + TRACK / 2)
        stack(x, y)
        dv.port(cell, name, port_x, y)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path(__file__).resolve().parent.parent / "build" / "layout" / "clock_delay.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
