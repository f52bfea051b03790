import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_bracket, code_density, phase_accuracy
from boophase.parameters import NAMES, check_parameters, write_parameters
from boophase.waveforms import decision_delay, read_wrdata, rising_edges, sampling_delay

AMPLITUDE = 0.1
RECORD = 4096
CYCLES = 491
FREQUENCY = CYCLES / RECORD / bench.PERIOD
WARM_UP = 16
SEED = 1
# trip searches to 0.05 mV at the pins, where the trip points of the nominal circuit lie within 0.2 mV of zero
RESOLUTION = 0.05e-3
HALF_BRACKET = 1.6e-3
OVERDRIVE = 10e-3
# Steps start on rising clock edges. Search steps last two clocks, and the decision read at the end of
# a step was taken 1 ns earlier, after one on the same input: one-clock steps moved the trip points by
# up to 0.2 mV at the pins through the comparator's previous decision. Delay steps last one clock, and
# only their first decision is timed, 1 ns after the new input starts.
START = 4.54e-9
STEP = 4e-9
DELAY_STEP = 2e-9
# Steps of up to 20 ps take two thirds of the time of ngspice's default 10 ps. At tt they gave the same
# trip points and PA, and delays 0.2 to 0.4 ps (clk_out 2.6 ps) longer.
TMAX = "20p"
# channels searched and timed together, each pair at right angles
PAIRS = [(0, 2), (1, 3)]
# a search direction further than this from the channel's own weights leaves its comparator input too little
MAX_SEARCH_ANGLE_DEG = 45
# The tracking master latch has a gain near 2. The noise bench's operating point can leave a comparator
# regenerating (comparator 2 of the schematic at ff_cold, gain 41000), which makes its noise vanish.
LATCH_GAIN_RANGE = (1.0, 10.0)
TOP = bench.ROOT / "benches" / "model_top.sv"
SOURCES = [bench.ROOT / "model" / "boophase_model.sv", bench.ROOT / "rtl" / "decoder.sv"]

CIRCUIT = """{core}
{whole}

xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

{code_loads}
"""

DECK = """boophase model parameters: gains, trip points and delays
.include {header}
.include {netlist}
{circuit}
{stimulus}
* KLU gave the same parameters as the default solver at tt on the extracted core, in four fifths
* of the time. One mismatch sample's transient operating point failed every gmin and source
* step and ran on as a pseudo-transient for over ten minutes; 1 Tohm from every node to ground
* lets it converge at once.
.options klu rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ratio}
{weights}
save {saved}
{body}
wrdata timing.dat {saved}
.endc
.end
"""

# the comparators track with the clock held high, and the I and Q EMFs carry the small signal
NOISE_DECK = """boophase model parameters: input pole and noise
.include {header}
.include {netlist}
{circuit}
.options sparse

vsupply vdd 0 {{vdd}}
iref vdd iref 100u
vi i_emf 0 dc 0 ac 1
vq q_emf 0 dc 0 ac 0
bip eip 0 v=1.1 + v(i_emf) / 2
bin ein 0 v=1.1 - v(i_emf) / 2
bqp eqp 0 v=1.1 + v(q_emf) / 2
bqn eqn 0 v=1.1 - v(q_emf) / 2
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50
vcp ecp 0 1.3
vcn ecn 0 0.9
rcp ecp clk_p 50
rcn ecn clk_n 50

.control
set num_threads=1
{body}
.endc
.end
"""


def master_nodes(channel):
    """The master latch outputs; an extracted cell keeps the schematic's names, flattened with _."""
    return bench.node("xcore", f"xcomparator{channel}", "masterp"), bench.node("xcore", f"xcomparator{channel}", "mastern")


def weights_text():
    """DC sweeps of I and then Q over the amplitude at the pins; secant gains to each comparator input."""
    lines = [f"let emf_span = {AMPLITUDE} / $ratio", "let emf_step = emf_span / 4", "let emf_low = -emf_span",
             'set emf_span = "$&emf_span"', 'set emf_step = "$&emf_step"', 'set emf_low = "$&emf_low"',
             "alter vi_from dc = 0", "alter vi_to dc = 0"]
    for source, pin, name in (("vi_from", "v(i_p) - v(i_n)", "weight_i"), ("vq_from", "v(q_p) - v(q_n)", "weight_q")):
        lines += [f"dc {source} $emf_low $emf_span $emf_step", f"let pin = {pin}",
                  "let last = length(pin) - 1"]
        for channel in range(4):
            lines += [f"let out = {bench.channel_output(channel)}",
                      "let gain = (out[last] - out[0]) / (pin[last] - pin[0])",
                      f'echo "{name} {channel} $&gain"', f'set {name}{channel} = "$&gain"']
        lines += [f"alter {source} dc = 0"]
    lines += ["alter vi_from dc = 0.1", "alter vi_to dc = 0.1"]
    return "\n".join(lines)


def directions_text():
    """Search directions at the pins, each at right angles to the weights of the other channel of its
    pair, so that the steps of one channel leave the comparator input of the other where it was."""
    lines = []
    for first, second in PAIRS:
        for channel, other, sign_i, sign_q in ((first, second, "", "-"), (second, first, "-", "")):
            lines += [f"let norm = sqrt(($weight_i{other}) * ($weight_i{other}) + ($weight_q{other}) * ($weight_q{other}))",
                      f"let along = {sign_i}($weight_q{other}) / norm", f'set direction_i{channel} = "$&along"',
                      f"let along = {sign_q}($weight_i{other}) / norm", f'set direction_q{channel} = "$&along"',
                      f'echo "direction {channel} $direction_i{channel} $direction_q{channel}"']
    return "\n".join(lines)


def check_direction(channel, along_i, along_q, weight_i, weight_q):
    """Raise IncompleteResult unless a search direction is a unit vector near the channel's own weights."""
    if not math.isclose(math.hypot(along_i, along_q), 1.0, rel_tol=1e-4):
        raise IncompleteResult(f"search direction of channel {channel} ({along_i}, {along_q}) is not a unit vector")
    along = math.degrees(math.atan2(along_q, along_i))
    weights = math.degrees(math.atan2(weight_q, weight_i))
    apart = abs((along - weights + 180) % 360 - 180)
    if apart > MAX_SEARCH_ANGLE_DEG:
        raise IncompleteResult(f"search direction of channel {channel} lies at {along:.1f} deg, {apart:.1f} deg "
                               f"from its weights, more than {MAX_SEARCH_ANGLE_DEG} deg")


def check_latch_gain(channel, gain):
    low, high = LATCH_GAIN_RANGE
    if not low <= gain <= high:
        raise IncompleteResult(f"comparator {channel} is not tracking at the noise bench's operating point "
                               f"(master latch gain {gain:.4g})")


def pair_step(pair, overdrives, length=STEP):
    """One step with each channel of the pair at its overdrive (a control expression) along its search direction."""
    i = " + ".join(f"({overdrive}) * ($direction_i{channel})" for channel, overdrive in zip(pair, overdrives))
    q = " + ".join(f"({overdrive}) * ($direction_q{channel})" for channel, overdrive in zip(pair, overdrives))
    text = bench.step(i, q, length)
    return text + "".join(f"let decision{channel} = v(xdut.c{channel}p)[last] gt v(xdut.c{channel}n)[last]\n"
                          for channel in pair)


def halvings(half_bracket):
    return math.ceil(math.log2(2 * half_bracket / RESOLUTION) - 1e-9)


def search_text(pair, half_bracket):
    """Trip points of both channels of a pair along their search directions, by successive approximation."""
    lines = [f"* trip points of channels {pair[0]} and {pair[1]}"]
    lines += [f"let low{channel} = {-half_bracket}\nlet high{channel} = {half_bracket}" for channel in pair]
    for end in ("low", "high"):
        lines.append(pair_step(pair, [f"{end}{channel}" for channel in pair]))
        lines += [f"let decision_{end}{channel} = decision{channel}" for channel in pair]
    lines += [f'echo "point_bracket {channel} $&decision_low{channel} $&decision_high{channel}"' for channel in pair]
    for _ in range(halvings(half_bracket)):
        lines += [f"let middle{channel} = (low{channel} + high{channel}) / 2" for channel in pair]
        lines.append(pair_step(pair, [f"middle{channel}" for channel in pair]))
        lines += [f"if decision{channel} eq decision_low{channel}\n  let low{channel} = middle{channel}\n"
                  f"else\n  let high{channel} = middle{channel}\nend" for channel in pair]
    for channel in pair:
        lines += [f"let trip{channel} = (low{channel} + high{channel}) / 2",
                  f'echo "trip_point {channel} $&trip{channel}"']
    return "\n".join(lines)


def delay_text(pair):
    """Settle below the trip points, then step 10 mV above and below them, one decision each."""
    return "\n".join(pair_step(pair, [f"trip{channel} {sign} {OVERDRIVE}" for channel in pair], DELAY_STEP)
                     for sign in ("-", "+", "-"))


def search_length(half_bracket):
    return (halvings(half_bracket) + 2) * STEP


def pair_length(half_bracket):
    return search_length(half_bracket) + 3 * DELAY_STEP


def transient_end(half_bracket):
    return START + len(PAIRS) * pair_length(half_bracket)


def noise_text():
    """Input pole of each channel from its phase lag at the test frequency, and each channel's noise at
    its comparator input: the master latch output noise while tracking, over the latch's own gain."""
    lines = ["op", "ac lin 3 1meg 59.9365meg"]
    for channel in range(4):
        lines += [f"let pin = v(i_p) - v(i_n)", f"let out = {bench.channel_output(channel)}",
                  "let master = v({}) - v({})".format(*master_nodes(channel)),
                  "let lag = cph(pin)[length(pin) - 1] - cph(pin)[0] - cph(out)[length(out) - 1] + cph(out)[0]",
                  f'echo "lag_i {channel} $&lag"',
                  "let latch_gain = mag(master[0]) / mag(out[0])", f'echo "latch_gain {channel} $&latch_gain"']
    lines += ["alter vi ac = 0", "alter vq ac = 1", "ac lin 3 1meg 59.9365meg"]
    for channel in range(4):
        lines += [f"let pin = v(q_p) - v(q_n)", f"let out = {bench.channel_output(channel)}",
                  "let lag = cph(pin)[length(pin) - 1] - cph(pin)[0] - cph(out)[length(out) - 1] + cph(out)[0]",
                  f'echo "lag_q {channel} $&lag"']
    for channel in range(4):
        lines += ["noise v({}, {}) vq dec 20 1k 30g 0".format(*master_nodes(channel)),
                  f'echo "master_noise {channel} $&onoise_total"', "setplot const"]
    return "\n".join(lines)


def parse(output, name, count):
    found = {int(index): [float(value) for value in values.split()]
             for index, values in re.findall(rf"^{name} (\d+) (.+)$", output, re.MULTILINE)}
    if sorted(found) != list(range(count)):
        raise IncompleteResult(f"expected {count} '{name}' lines, got {len(found)}")
    return found


def deck_circuit(schematic_core):
    core = f".include {bench.ROOT}/circuits/core.sp" if schematic_core else ""
    return CIRCUIT.format(core=core, whole=bench.whole_circuit(), code_loads=bench.CODE_LOADS)


def extract(folder, schematic_core, extra_body="", extra_stop=0.0, half_bracket=HALF_BRACKET):
    """Run the parameter benches; return the model parameters and the transient bench's output."""
    header, netlist = bench.header()
    circuit = deck_circuit(schematic_core)
    saved = ["v(clk_p)", "v(clk_n)", "v(clk_out)"]
    saved += [f"v(xdut.c{channel}{side})" for channel in range(4) for side in "pn"]
    # the H tree is extracted without resistance, so the four comparators share one latch clock net
    # in the extracted circuit as in the schematic
    saved += list(bench.latch_nodes())
    stop = transient_end(half_bracket) + extra_stop
    body = [directions_text(), bench.start(START, f"{stop + STEP:.4g}", TMAX)]
    body += [search_text(pair, half_bracket) + "\n" + delay_text(pair) for pair in PAIRS]
    body.append(extra_body)
    deck = DECK.format(header=header, netlist=netlist, circuit=circuit, stimulus=bench.STIMULUS,
                       ratio=bench.RATIO, weights=weights_text(), saved=" ".join(saved), body="\n".join(body))
    output = bench.run(folder, "parameters", deck)
    noise = bench.run(folder, "noise", NOISE_DECK.format(header=header, netlist=netlist, circuit=circuit,
                                                         body=noise_text()))

    weight_i = parse(output, "weight_i", 4)
    weight_q = parse(output, "weight_q", 4)
    directions = parse(output, "direction", 4)
    brackets = parse(output, "point_bracket", 4)
    trips = parse(output, "trip_point", 4)
    lag_i = parse(noise, "lag_i", 4)
    lag_q = parse(noise, "lag_q", 4)
    latch_gain = parse(noise, "latch_gain", 4)
    master_noise = parse(noise, "master_noise", 4)
    for channel in range(4):
        check_bracket(*brackets[channel])
        check_direction(channel, *directions[channel], weight_i[channel][0], weight_q[channel][0])
        check_latch_gain(channel, latch_gain[channel][0])

    data = read_wrdata(folder / "timing.dat", saved)
    time = data["time"]
    clock = data["v(clk_p)"] - data["v(clk_n)"]
    clock_falls = rising_edges(time, -clock, 0.0)
    clock_rises = rising_edges(time, clock, 0.0)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    clock_out_rises = rising_edges(time, data["v(clk_out)"], vdd / 2)
    clock_out_delay = float(np.median([clock_out_rises[clock_out_rises > rise][0] - rise
                                       for rise in clock_rises[2:-2]]))

    omega = 2 * math.pi * FREQUENCY
    parameters = {"clock_out_delay": {0: clock_out_delay}}
    for name in NAMES:
        parameters[name] = {}
    for index, pair in enumerate(PAIRS):
        delays_begin = START + index * pair_length(half_bracket) + search_length(half_bracket)
        for channel in pair:
            w_i, w_q = weight_i[channel][0], weight_q[channel][0]
            along_i, along_q = directions[channel]
            parameters["weight_i"][channel] = w_i
            parameters["weight_q"][channel] = w_q
            # the decision flips where the weighted pins reach the trip point along the search direction
            parameters["offset"][channel] = -(w_i * along_i + w_q * along_q) * trips[channel][0]
            parameters["noise"][channel] = master_noise[channel][0] / latch_gain[channel][0]
            lag = lag_i[channel][0] if abs(w_i) >= abs(w_q) else lag_q[channel][0]
            parameters["pole"][channel] = math.tan(max(lag, 0.0)) / omega

            samplings, decisions = [], []
            for position, kind in ((1, "rise"), (2, "fall")):
                begin = delays_begin + position * DELAY_STEP
                latch_positive, latch_negative = bench.latch_nodes()
                sampling = sampling_delay(time, clock, data[latch_positive], data[latch_negative], begin,
                                          bench.PERIOD / 2)
                if sampling is None:
                    raise IncompleteResult(f"the latch clock of channel {channel} did not fall in its 10 mV {kind} "
                                           f"step from {1e9 * begin:.2f} ns")
                edge = clock_falls[clock_falls > begin][0]
                decision = decision_delay(time, data[f"v(xdut.c{channel}p)"], data[f"v(xdut.c{channel}n)"],
                                          kind == "rise", edge, bench.PERIOD)
                if decision is None:
                    raise IncompleteResult(f"channel {channel} did not {kind} after its 10 mV step")
                samplings.append(sampling)
                decisions.append(decision)
            parameters["sampling_delay"][channel] = sum(samplings) / len(samplings)
            parameters["decision_delay"][channel] = sum(decisions) / len(decisions)
    check_parameters(parameters)
    return parameters, output


def run_model(folder, parameters, amplitude, frequency, start_deg, clocks, name="model"):
    """Run the model in Icarus; return the code words captured for the falling clock edges after the warm-up."""
    parameter_file = folder / f"{name}_parameters.txt"
    write_parameters(parameter_file, parameters)
    compiled = folder / f"{name}.vvp"
    settings = {"AMPLITUDE": f"{amplitude!r}", "FREQUENCY": f"{frequency!r}", "START_DEG": f"{start_deg!r}",
                "PARAMETERS": f'"{parameter_file}"', "SEED": str(SEED), "WARM_UP": str(WARM_UP),
                "CLOCKS": str(clocks)}
    command = ["iverilog", "-g2012", "-o", str(compiled), "-s", "model_top"]
    command += [f"-Pmodel_top.{key}={value}" for key, value in settings.items()]
    command += [str(path) for path in SOURCES + [TOP]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed, see {name}.log")
    words = {}
    for index, bits in re.findall(r"^word (\d+) ([01x]{4})$", result.stdout, re.MULTILINE):
        if "x" in bits:
            raise IncompleteResult(f"the model captured an unknown word for clock {index}")
        words[int(index)] = tuple(int(bit) for bit in bits)
    wanted = range(WARM_UP, WARM_UP + clocks)
    if any(index not in words for index in wanted):
        raise IncompleteResult(f"the model gave {len(words)} words, short of clocks {WARM_UP} to {WARM_UP + clocks - 1}")
    return [words[index] for index in wanted]


def first_sample_phase(frequency, start_deg):
    """Input phase at time zero that puts start_deg at the first counted falling edge of model_top."""
    first_fall = (WARM_UP + 1) * bench.PERIOD
    return start_deg - 360.0 * frequency * first_fall


def density_pa(words):
    widths = [360.0 * fraction for fraction in code_density(words)]
    return phase_accuracy(widths), widths


def print_parameters(parameters):
    print("channel  weight_i  weight_q  offset (mV)  noise (uV rms)  sampling (ps)  decision (ps)  pole (ps)")
    for channel in range(4):
        print(f"{channel:7d} {parameters['weight_i'][channel]:9.3f} {parameters['weight_q'][channel]:9.3f} "
              f"{1e3 * parameters['offset'][channel]:12.3f} {1e6 * parameters['noise'][channel]:15.1f} "
              f"{1e12 * parameters['sampling_delay'][channel]:14.1f} "
              f"{1e12 * parameters['decision_delay'][channel]:14.1f} {1e12 * parameters['pole'][channel]:10.1f}")
    print(f"clk_out rises {1e12 * parameters['clock_out_delay'][0]:.0f} ps after clk_p")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, _ = extract(folder, schematic_core=False)
        words = run_model(folder, parameters, AMPLITUDE, FREQUENCY, first_sample_phase(FREQUENCY, 0.9), RECORD)
        pa, widths = density_pa(words)
    except (RuntimeError, ValueError, IncompleteResult, FileNotFoundError) as error:
        print(f"model: {error}")
        return 1
    print_parameters(parameters)
    print("comparator noise is an estimate from .noise of the tracking comparator, since ngspice has no periodic noise")
    print(f"model input {FREQUENCY / 1e6:.4f} MHz, {CYCLES} cycles in {RECORD} samples at {1000 * AMPLITUDE:.0f} mV")
    print("code density widths (deg): " + " ".join(f"{width:.2f}" for width in widths))
    print(f"cases_judged = {len(words)}")
    print(f"pa_deg = {pa:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
