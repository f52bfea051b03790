import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_pin_amplitude
from boophase.waveforms import falling_edges, gain_response, overshoot, read_wrdata, step_residuals

FULL_SCALE = 0.6
# each step starts 0.35 ns after a falling clock edge at the pins, as in the decision bench
START = bench.FIRST_FALL + 2 * bench.PERIOD + 0.35e-9
HOLD = 3
REST = 4
# small-signal gains from dc points this far either side of zero at the pins
GAIN_SPAN = 2e-3
MAX_STEP = "20p"
DIRECTIONS = 4
SIGNS = (1, -1)
# the buffer that each direction of a plain I or Q step drives
BUFFERS = {0: ("I", "bip", "bin"), 2: ("Q", "bqp", "bqn")}

DECK = """boophase front end, memory after full-scale steps
.include {header}
.include {netlist}
{circuit}

{stimulus}
xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

{code_loads}

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ratio}
{gains}
{ac}
save {saved}
set emf_i = 0
{body}
wrdata front_end.dat {saved}
.endc
.end
"""

def saved():
    names = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", *bench.latch_nodes()]
    names += [f"v(xdut.{node})" for node in ("bip", "bin", "bqp", "bqn")]
    return names + [probe for channel in range(4) for probe in bench.channel_nodes(channel)]


def gains_text():
    """Small-signal gain of each gain-stage output from I and from Q at the pins, from dc sweeps."""
    lines = [f"let emf_span = {GAIN_SPAN} / $ratio", 'set emf_span = "$&emf_span"',
             "let emf_low = -emf_span", 'set emf_low = "$&emf_low"',
             "alter vi_from dc = 0", "alter vi_to dc = 0"]
    for source, pin, name in (("vi_from", "v(i_p) - v(i_n)", "gain_i"), ("vq_from", "v(q_p) - v(q_n)", "gain_q")):
        lines += [f"dc {source} $emf_low $emf_span $emf_span", f"let pin = {pin}"]
        for channel in range(4):
            lines += [f"let out = {bench.channel_output(channel)}", "let gain = (out[2] - out[0]) / (pin[2] - pin[0])",
                      f'echo "{name} {channel} $&gain"']
        lines.append(f"alter {source} dc = 0")
    return "\n".join(lines)


# gain of the I buffer from the pins with its whole load, comparators latched (clock held at its start level)
AC = """alter @vi_from[acmag] = 1
ac dec 20 10meg 100g
let buffer = mag((v(xdut.bip) - v(xdut.bin)) / (v(i_p) - v(i_n)))
let front = mag(({front}) / (v(i_p) - v(i_n)))
wrdata front_end_ac.dat buffer front
alter @vi_from[acmag] = 0
"""


def schedule():
    """Each clock of the sequence as (direction, level): a full-scale step along each channel's
    direction in each sign, held for HOLD clocks, then REST clocks at zero. Returns the steps and,
    for each full-scale step, (direction, sign, index of its first zero clock, index of its last)."""
    steps = [(0, 0.0)] * 2
    events = []
    for direction in range(DIRECTIONS):
        for sign in SIGNS:
            steps += [(direction, sign * FULL_SCALE)] * HOLD
            events.append((direction, sign, len(steps), len(steps) + REST - 1))
            steps += [(direction, 0.0)] * REST
    return steps, events


def bandwidth(frequency):
    return f"at {frequency / 1e9:.2f} GHz" if frequency else "not reached up to 100 GHz"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    steps, events = schedule()
    stop_time = START + (len(steps) + 1) * bench.PERIOD

    body = [bench.start(START, f"{stop_time:.4g}", MAX_STEP)]
    for index, (direction, level) in enumerate(steps):
        angle = math.radians(45 * direction)
        body.append(bench.step(f"{level * math.cos(angle):.12f}", f"{level * math.sin(angle):.12f}", bench.PERIOD))
        if index == HOLD + 1:
            body += ["let pin = v(i_p)[last] - v(i_n)[last]", 'echo "pin_amplitude = $&pin"']
    body.append(f"let stepend = stepend + {bench.PERIOD}\ndelete all\nstop when time > $&stepend\nresume")

    netlist_header, netlist = bench.header()
    deck = DECK.format(header=netlist_header, netlist=netlist, circuit=bench.whole_circuit(), stimulus=bench.STIMULUS,
                       code_loads=bench.CODE_LOADS, ratio=bench.RATIO, gains=gains_text(),
                       ac=AC.format(front=bench.channel_output(0)), saved=" ".join(saved()), body="\n".join(body))
    try:
        text = bench.run(folder, "front_end", deck)
        pin = bench.value(text, "pin_amplitude")
        gains = {(name, int(channel)): float(value) for name, channel, value in
                 (line.split() for line in text.splitlines() if line.startswith(("gain_i ", "gain_q ")))}
        data = read_wrdata(folder / "front_end.dat", saved())
        response = read_wrdata(folder / "front_end_ac.dat", ["buffer", "front"])
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"front_end: {error}")
        return 1

    time = data["time"]
    latch_p, latch_n = bench.latch_nodes()
    latch = falling_edges(time, data[latch_p] - data[latch_n])
    begins = [START + index * bench.PERIOD for index in range(len(steps))]
    pairs = [(begins[first], begins[last]) for _, _, first, last in events]
    rows = []
    try:
        check_pin_amplitude(pin, FULL_SCALE)
        if len(gains) != 8:
            raise IncompleteResult(f"{len(gains)} of the 8 small-signal gains were printed")
        for channel in range(4):
            angle = math.radians(45 * channel)
            gain = gains[("gain_i", channel)] * math.cos(angle) + gains[("gain_q", channel)] * math.sin(angle)
            positive, negative = bench.channel_nodes(channel)
            signal = data[positive] - data[negative]
            for (direction, sign, _, _), residual in zip(events, step_residuals(time, signal, latch, pairs, gain)):
                rows.append((channel, direction, sign, gain, residual))
        shoots = []
        for direction, sign, first, last in events:
            if direction not in BUFFERS:
                continue
            name, positive, negative = BUFFERS[direction]
            buffer = data[f"v(xdut.{positive})"] - data[f"v(xdut.{negative})"]
            shoots.append((name, sign, overshoot(time, buffer, begins[first], begins[first] + bench.PERIOD, begins[last])))
        dc_gain, peaking_db, peak_hz, bandwidth_hz = gain_response(response["time"], response["buffer"])
        front_gain, front_peaking_db, _, front_bandwidth_hz = gain_response(response["time"], response["front"])
    except (IncompleteResult, ValueError, IndexError) as error:
        print(f"front_end: incomplete, {error}")
        return 1

    print(f"pin amplitude of the full-scale step {1000 * pin:.1f} mV")
    print("residual at the latching instant after a full-scale step to zero, referred to the pins (mV):")
    print("channel  gain   " + "  ".join(f"{45 * direction:>3d}{'+' if sign > 0 else '-'}" for direction, sign, _, _ in events))
    for channel in range(4):
        mine = [row for row in rows if row[0] == channel]
        print(f"{channel:7d}  {mine[0][3]:5.2f}  " + "  ".join(f"{1000 * row[4]:+5.2f}" for row in mine))
    for buffer, sign, value in shoots:
        print(f"buffer {buffer} overshoot after the {'+' if sign > 0 else '-'}600 mV step to zero: {100 * value:.1f} %")
    print(f"buffer gain {dc_gain:.3f} at 10 MHz, peak {peaking_db:+.2f} dB at {peak_hz / 1e6:.0f} MHz, "
          f"-3 dB {bandwidth(bandwidth_hz)}")
    print(f"pins to gain stage 0: gain {front_gain:.2f} at 10 MHz, peak {front_peaking_db:+.2f} dB, "
          f"-3 dB {bandwidth(front_bandwidth_hz)}")
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"largest residual: channel {worst[0]} after the {'+' if worst[2] > 0 else '-'}600 mV step along {45 * worst[1]} deg")
    print(f"cases_judged = {len(rows)}")
    print(f"residual_mv = {1000 * abs(worst[4]):.3f}")
    print(f"buffer_overshoot_pct = {100 * max(value for _, _, value in shoots):.1f}")
    print(f"buffer_peaking_db = {peaking_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
