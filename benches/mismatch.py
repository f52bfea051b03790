import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_bracket, check_pin_amplitude, phase_accuracy, trip_widths

# the row's amplitude at the pins; a run without one fails in main
AMPLITUDE = float(os.environ.get("SIGNOFF_AMP", "nan"))
# Each search brackets its crossing by at least 20 mV of channel offset at the pins (3.4 sigma of
# the worst channel), so the bracket doubles at low amplitude, with one more halving to keep 0.1 deg.
OFFSET_RANGE = 0.02


def search_size(amplitude):
    """Half-width (deg) and halvings of each trip-angle search at an amplitude (V)."""
    half, halvings = 25.6, 9
    while amplitude * math.sin(math.radians(half)) < OFFSET_RANGE:
        half, halvings = 2 * half, halvings + 1
        if half >= 90:
            raise ValueError(f"no trip-angle bracket covers {1000 * OFFSET_RANGE:.0f} mV at {1000 * amplitude:.1f} mV")
    return half, halvings


HALF_BRACKET_DEG, HALVINGS = search_size(AMPLITUDE) if math.isfinite(AMPLITUDE) else (25.6, 9)
# steps start on rising clock edges, so the decision read at the end of a step was taken 1 ns earlier
START = 4.54e-9
STEP = 4e-9
# each channel falls 90 deg after its direction angle and rises 270 deg after it
CROSSINGS = [(channel, (45 * channel + offset) % 360) for channel in range(4) for offset in (90, 270)]

DECK = """boophase trip angles of the four channels
.include {header}
.include {netlist}
{core}

{stimulus}
xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias
xbuffer_i i_p i_n bip bin ib_buffer_i vdd 0 input_buffer
xbuffer_q q_p q_n bqp bqn ib_buffer_q vdd 0 input_buffer
xcore bip bin bqp bqn clk_p clk_n c0p c0n c1p c1n c2p c2n c3p c3n convp convn ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock vdd 0 core

* converters as the comparators' load
xconverter0 c0p c0n d0 ib_converter0 vdd 0 cml_to_cmos
xconverter1 c1p c1n d1 ib_converter1 vdd 0 cml_to_cmos
xconverter2 c2p c2n d2 ib_converter2 vdd 0 cml_to_cmos
xconverter3 c3p c3n d3 ib_converter3 vdd 0 cml_to_cmos
xconverter_clock convp convn clk_out ib_converter_clock vdd 0 cml_to_cmos

.options klu
.control
set num_threads=1
{ratio}
save v(c0p) v(c0n) v(c1p) v(c1n) v(c2p) v(c2n) v(c3p) v(c3n) v(i_p) v(i_n)
{body}
.endc
.end
"""


def angle_step(angle, channel, instance):
    text = f"let theta = ({angle}) * pi / 180\n"
    text += bench.step(f"{AMPLITUDE} * cos(theta)", f"{AMPLITUDE} * sin(theta)", STEP)
    return text + f"let decision = v({instance}c{channel}p)[last] gt v({instance}c{channel}n)[last]\n"


def crossing_text(index, channel, angle, instance=""):
    lines = [f"* crossing {index}: channel {channel} near {angle} deg",
             f"let low = {angle - HALF_BRACKET_DEG}", f"let high = {angle + HALF_BRACKET_DEG}",
             angle_step("low", channel, instance), "let decision_low = decision",
             angle_step("high", channel, instance), "let decision_high = decision",
             f'echo "bracket {index} $&decision_low $&decision_high"']
    for _ in range(HALVINGS):
        lines += ["let middle = (low + high) / 2", angle_step("middle", channel, instance),
                  "if decision eq decision_low\n  let low = middle\nelse\n  let high = middle\nend"]
    lines += ["let trip = (low + high) / 2", f'echo "trip {index} $&trip"']
    return "\n".join(lines)


def trip_results(output):
    """Trip angles of the eight crossings and the sector widths between them; raise if a search failed."""
    brackets = {int(index): (float(low), float(high))
                for index, low, high in re.findall(r"^bracket (\d+) (\S+) (\S+)$", output, re.MULTILINE)}
    trips = {int(index): float(trip) for index, trip in re.findall(r"^trip (\d+) (\S+)$", output, re.MULTILINE)}
    for index in range(len(CROSSINGS)):
        if index not in brackets or index not in trips:
            raise IncompleteResult(f"crossing {index} has no search result")
        check_bracket(*brackets[index])
    return trips, trip_widths([trips[index] % 360 for index in range(len(CROSSINGS))])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not math.isfinite(AMPLITUDE):
        print("mismatch: no amplitude, SIGNOFF_AMP is not set")
        return 1
    stop = START + (len(CROSSINGS) * (HALVINGS + 2) + 2) * STEP
    # 40 ps steps at most, as in the decision bench: over the 20 samples at 100 mV every trip angle
    # stayed within 0.1 deg of the 10 ps run, at a quarter of its time (design notes)
    body = [bench.start(START, f"{stop:.4g}", "40p")]
    body += [crossing_text(index, channel, angle) for index, (channel, angle) in enumerate(CROSSINGS)]
    body += [angle_step("0", 0, ""), "let pin = v(i_p)[last] - v(i_n)[last]", 'echo "pin_amplitude = $&pin"']
    netlist_header, netlist = bench.header()
    # the sign-off run simulates the core's schematic here, because the extracted core takes ten
    # times as long (benches/extracted.toml runs it, outside CI)
    core = "" if "--extracted" in sys.argv else f".include {bench.ROOT}/circuits/core.sp"
    deck = DECK.format(header=netlist_header, netlist=netlist, core=core, root=bench.ROOT, stimulus=bench.STIMULUS,
                       ratio=bench.RATIO, body="\n".join(body))
    try:
        output = bench.run(folder, "mismatch", deck)
        ratio = bench.value(output, "pin_emf_ratio")
        pin = bench.value(output, "pin_amplitude")
    except RuntimeError as error:
        print(f"mismatch: {error}")
        return 1

    try:
        check_pin_amplitude(pin, AMPLITUDE)
        trips, widths = trip_results(output)
    except IncompleteResult as error:
        print(f"mismatch: incomplete, {error}")
        return 1

    print(f"pin amplitude {1000 * pin:.1f} mV, pin-to-EMF ratio {ratio:.4f}")
    for index, (channel, angle) in enumerate(CROSSINGS):
        print(f"channel {channel} trip near {angle:3d} deg: {trips[index] % 360:.2f} deg")
    print("sector widths (deg): " + " ".join(f"{width:.1f}" for width in widths))
    print(f"cases_judged = {len(trips)}")
    print(f"pa_deg = {phase_accuracy(widths):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
