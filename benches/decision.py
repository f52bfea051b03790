import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_bracket, check_pin_amplitude, skew_ps, wrong_decisions
from boophase.waveforms import capture_windows, decision_delay, falling_edges, read_wrdata, rising_edges

HALF_BRACKET = 12.8e-3
HALVINGS = 9
# steps start 0.35 ns after a falling (sampling) clock edge
START = bench.FIRST_FALL + 2 * bench.PERIOD + 0.35e-9
SEARCH_STEP = bench.PERIOD
SEQUENCE_STEP = bench.PERIOD
# 40 ps steps: trip points within one search step, delays within 2 ps and capture windows within
# 7 ps of 20 ps steps at tt and ss_hot, in two thirds of the time (design notes)
MAX_STEP = "40p"
SKEW_OVERDRIVE = 10e-3
FULL_SCALE = 0.6
SMALL = 1e-3
REPEATS = 8
# Channels 0 and 2 see only I and only Q, and 1 and 3 lie at right angles, so each pair is searched
# and timed at once. Channels 0 and 2 also alternate in their sequences, each deciding 1 mV while the
# other takes its full-scale step; channels 1 and 3 take theirs one after the other, because a
# full-scale step on one puts the other at its compressed 600 mV crossing.
PAIRS = [(0, 2), (1, 3)]
KINDS = (("opposite", 1), ("same", -1))

DECK = """boophase decision timing and 1 mV decisions
.include {header}
.include {netlist}
{circuit}

{stimulus}
xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

{code_loads}

* KLU takes a quarter less time than the default solver on the extracted core, with the same results
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ratio}
save {saved}
{body}
wrdata decision.dat {saved}
.endc
.end
"""

SAVED = ["v(clk_p)", "v(clk_n)", "v(clk_out)", "v(i_p)", "v(i_n)"]
SAVED += [f"v(code{channel})" for channel in range(4)]
SAVED += [f"v(xdut.c{channel}{side})" for channel in range(4) for side in "pn"]
SAVED += [f"v(xdut.d{channel})" for channel in range(4)]


def pins(overdrives):
    """I and Q (control expressions) that put each channel of {channel: overdrive} at its overdrive
    along its own direction; the channels given must lie at right angles."""
    i_terms, q_terms = [], []
    for channel, overdrive in overdrives.items():
        angle = math.radians(45 * channel)
        i_terms.append(f"({overdrive}) * {math.cos(angle):.12f}")
        q_terms.append(f"({overdrive}) * {math.sin(angle):.12f}")
    return " + ".join(i_terms), " + ".join(q_terms)


def overdrive_step(overdrives, length):
    return bench.step(*pins(overdrives), length)


def decide(channel):
    return f"let decision{channel} = v(code{channel})[last] gt supply_level / 2\n"


def search_text():
    """Trip points of the four channels by successive approximation, the two pairs in alternate
    one-clock steps. A pair's decision reaches the capture flip-flops by the end of the other
    pair's step, so each search still reads its decision two clocks after setting its input.
    Returns the text and the read of the last step, which must follow one more step."""
    lines = []
    for pair in PAIRS:
        for channel in pair:
            lines += [f"let low{channel} = {-HALF_BRACKET}", f"let high{channel} = {HALF_BRACKET}"]

    def read(pair, index):
        text = ["".join(decide(channel) for channel in pair)]
        for channel in pair:
            if index == 0:
                text.append(f"let decision_low{channel} = decision{channel}")
            elif index == 1:
                text += [f"let decision_high{channel} = decision{channel}",
                         f'echo "bracket {channel} $&decision_low{channel} $&decision_high{channel}"']
            else:
                text.append(f"if decision{channel} eq decision_low{channel}\n  let low{channel} = middle{channel}\n"
                            f"else\n  let high{channel} = middle{channel}\nend")
            if index == HALVINGS + 1:
                text += [f"let trip{channel} = (low{channel} + high{channel}) / 2", f'echo "trip {channel} $&trip{channel}"']
        return "\n".join(text)

    pending = None
    for index in range(HALVINGS + 2):
        for pair in PAIRS:
            value = ("low", "high", "middle")[min(index, 2)]
            if value == "middle":
                lines += [f"let middle{channel} = (low{channel} + high{channel}) / 2" for channel in pair]
            lines.append(overdrive_step({channel: f"{value}{channel}" for channel in pair}, SEARCH_STEP))
            if pending:
                lines.append(read(*pending))
            pending = (pair, index)
    return "\n".join(lines), read(*pending)


def kinds(corner):
    """The sequences run at a corner. The same-sign ones serve only the row judged at the slow
    corners, where the front end settles slowest, and take 43 % of the run; elsewhere the capture
    windows come from the opposite-sign sequences alone."""
    return KINDS if corner.startswith("ss") else KINDS[:1]


def schedule(run=KINDS):
    """Every step after the searches, one clock each, as a list of {channel: (level, kind, expected
    decision)}; a level is (from_trip, volts), an overdrive from the trip point or a plain level."""
    steps = []
    for pair in PAIRS:
        for kind, sign in (("settle", -1), ("rise", 1), ("fall", -1)):
            steps.append({channel: ((True, sign * SKEW_OVERDRIVE), kind, None) for channel in pair})

    # each 1 mV step after a full-scale step of the opposite sign, then of the same sign, because
    # a front end that overshoots helps the first and fails the second
    def sequence(kind, sign):
        return [((False, FULL_SCALE), "full", None), ((True, -sign * SMALL), kind, int(sign < 0)),
                ((False, -FULL_SCALE), "full", None), ((True, sign * SMALL), kind, int(sign > 0))] * REPEATS

    for kind, sign in run:
        # channel 2 runs one clock behind channel 0 and waits at its trip point for the first clock,
        # so that the pins never leave the 600 mV range
        first = sequence(kind, sign) + [((False, FULL_SCALE), "full", None)]
        second = [((True, 0.0), "settle", None)] + sequence(kind, sign)
        steps += [{0: a, 2: b} for a, b in zip(first, second)]
        for channel in (1, 3):
            steps += [{channel: step} for step in sequence(kind, sign)]
    return steps


def expression(channel, level):
    from_trip, volts = level
    return f"trip{channel} + {volts}" if from_trip else f"{volts}"


def projection(step, channel, trips):
    """Input of a channel along its own direction at the pins during a step."""
    total = 0.0
    for other, ((from_trip, volts), _, _) in step.items():
        total += (trips[other] + volts if from_trip else volts) * math.cos(math.radians(45 * (channel - other)))
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    run = kinds(os.environ.get("SIGNOFF_CORNER", ""))
    steps = schedule(run)
    search_end = START + len(PAIRS) * (HALVINGS + 2) * SEARCH_STEP
    stop_time = search_end + (len(steps) + 3) * SEQUENCE_STEP

    search, last_read = search_text()
    body = [bench.start(START, f"{stop_time:.4g}", MAX_STEP), f"let supply_level = {vdd}", search]
    pin_printed = False
    for index, step in enumerate(steps):
        body.append(overdrive_step({channel: expression(channel, level) for channel, (level, _, _) in step.items()},
                                   SEQUENCE_STEP))
        if index == 0:
            body.append(last_read)
        if not pin_printed and step.get(0, (None, None))[1] == "full":
            body += ["let pin = v(i_p)[last] - v(i_n)[last]", 'echo "pin_amplitude = $&pin"']
            pin_printed = True
    body.append(f"let stepend = stepend + {3 * SEQUENCE_STEP}\ndelete all\nstop when time > $&stepend\nresume")

    netlist_header, netlist = bench.header()
    deck = DECK.format(header=netlist_header, netlist=netlist, circuit=bench.whole_circuit(), stimulus=bench.STIMULUS,
                       code_loads=bench.CODE_LOADS, ratio=bench.RATIO, saved=" ".join(SAVED), body="\n".join(body))
    try:
        output = bench.run(folder, "decision", deck)
        ratio = bench.value(output, "pin_emf_ratio")
        pin = bench.value(output, "pin_amplitude")
        data = read_wrdata(folder / "decision.dat", SAVED)
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"decision: {error}")
        return 1

    brackets = {int(channel): (float(low), float(high))
                for channel, low, high in re.findall(r"^bracket (\d) (\S+) (\S+)$", output, re.MULTILINE)}
    trips = {int(channel): float(trip) for channel, trip in re.findall(r"^trip (\d) (\S+)$", output, re.MULTILINE)}
    time = data["time"]
    clock_falls = falling_edges(time, data["v(clk_p)"] - data["v(clk_n)"])
    clock_out_rises = rising_edges(time, data["v(clk_out)"], vdd / 2)

    delays = []
    expected = {kind: [] for kind, _ in run}
    observed = {kind: [] for kind, _ in run}
    driven = {channel: set() for channel in range(4)}
    try:
        check_pin_amplitude(pin, FULL_SCALE)
        for channel in range(4):
            if channel not in brackets or channel not in trips:
                raise IncompleteResult(f"channel {channel} has no trip search result")
            check_bracket(*brackets[channel])
        for index, step in enumerate(steps):
            begin = search_end + index * SEQUENCE_STEP
            sample_index = int(np.searchsorted(clock_falls, begin, side="right"))
            sample = clock_falls[sample_index]
            for channel in range(4):
                if abs(projection(step, channel, trips) - trips[channel]) > 0.99 * SMALL:
                    driven[channel].add(sample_index)
            for channel, (_, kind, wanted) in sorted(step.items()):
                if kind in ("rise", "fall"):
                    delay = decision_delay(time, data[f"v(xdut.c{channel}p)"], data[f"v(xdut.c{channel}n)"],
                                           kind == "rise", sample, bench.PERIOD)
                    if delay is None:
                        raise IncompleteResult(f"channel {channel} output did not {kind} after its 10 mV step")
                    delays.append((channel, kind, 1e12 * delay))
                if kind in ("opposite", "same"):
                    capture = clock_out_rises[clock_out_rises > sample][0]
                    level = np.interp(capture + bench.PERIOD / 2, time, data[f"v(code{channel})"])
                    if 0.1 * vdd < level < 0.9 * vdd:
                        raise IncompleteResult(f"code{channel} undecided at {capture * 1e9:.2f} ns")
                    expected[kind].append(wanted)
                    observed[kind].append(int(level > vdd / 2))
        delays = [delay for _, _, delay in sorted(delays, key=lambda item: (item[0], item[1] == "fall"))]
        skew = skew_ps(delays)
        wrong = {kind: wrong_decisions(expected[kind], observed[kind]) for kind in expected}
    except (IncompleteResult, IndexError) as error:
        print(f"decision: incomplete, {error}")
        return 1

    # Capture windows over the sequences only, since the searches end in deliberately marginal
    # decisions. A channel within 1 mV of its trip point, as an untested one often is, may
    # regenerate for as long as it likes, so only decisions at 1 mV or more count.
    edges = {channel: [edge for edge in np.concatenate([rising_edges(time, data[f"v(xdut.d{channel})"], vdd / 2),
                                                        falling_edges(time, data[f"v(xdut.d{channel})"], vdd / 2)])
                       if edge > search_end] for channel in range(4)}
    try:
        setup, hold = capture_windows(edges, clock_out_rises, clock_falls, driven)
        judged = sum(len(values) for values in observed.values())
        if len(setup) < judged:
            raise ValueError(f"{len(setup)} data edges of driven decisions, fewer than the {judged} judged decisions")
    except ValueError as error:
        print(f"decision: incomplete, {error}")
        return 1

    print(f"pin amplitude of the 600 mV step {1000 * pin:.1f} mV, pin-to-EMF ratio {ratio:.4f}")
    for channel in range(4):
        print(f"channel {channel} trip point {1000 * trips[channel]:+.3f} mV at the pins")
    print("clock to decision (ps), rising and falling by channel: " + " ".join(f"{delay:.0f}" for delay in delays))
    print(f"capture data edges before clk_out rises by at least {1e9 * min(setup):.3f} ns "
          f"and after them by at least {1e9 * min(hold):.3f} ns")
    print(f"capture_setup_window_ns = {1e9 * min(setup):.3f}")
    print(f"capture_hold_window_ns = {1e9 * min(hold):.3f}")
    print(f"{sum(len(times) for times in edges.values()) - len(setup)} data edges of channels within 1 mV of their "
          "trip point are not counted in the capture windows")
    print(f"capture_edges = {len(setup)}")
    print(f"timed_crossings = {len(delays)}")
    print(f"cases_judged = {judged}")
    print(f"skew_ps = {skew:.1f}")
    print(f"wrong_decisions = {wrong['opposite']}")
    if "same" in wrong:
        print(f"wrong_decisions_same_sign = {wrong['same']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
