import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_bracket, offset_trip_angles, phase_accuracy, trip_widths

AMPLITUDE = 0.1
SWEEP = 0.04
HALF_BRACKET = 40e-3
HALVINGS = 12
# the comparators see the gain stages' output common mode through their 1.68 kohm loads
SOURCE_OHMS = 1680
START = 4.54e-9
STEP = 2 * bench.PERIOD
STAGES = ["buffer", "sum", "gain"]
# the bias outputs of blocks that a deck leaves out, each into a diode like the block's own
DIODE = """.subckt diode_load d s
xm d d s s sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends
"""

FRONT_END = """boophase front-end offsets
.include {header}
.include {netlist}
.param cosine=1 sine=0

vsupply vdd 0 {{vdd}}
iref vdd iref 100u

* 50 ohm sources, the differential EMF swept along one channel's direction
vsweep sweep 0 0
bip eip 0 v=1.1+cosine*v(sweep)/2
bin ein 0 v=1.1-cosine*v(sweep)/2
bqp eqp 0 v=1.1+sine*v(sweep)/2
bqn eqn 0 v=1.1-sine*v(sweep)/2
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50

xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias
xbuffer_i i_p i_n bip bin ib_buffer_i vdd 0 input_buffer
xbuffer_q q_p q_n bqp bqn ib_buffer_q vdd 0 input_buffer
xpreamp bip bin bqp bqn o0p o0n o1p o1n o2p o2n o3p o3n ib_preamp vdd 0 preamp

xdiode0 ib_comparator0 0 diode_load
xdiode1 ib_comparator1 0 diode_load
xdiode2 ib_comparator2 0 diode_load
xdiode3 ib_comparator3 0 diode_load
xdiode4 ib_clock 0 diode_load
xdiode5 ib_converter0 0 diode_load
xdiode6 ib_converter1 0 diode_load
xdiode7 ib_converter2 0 diode_load
xdiode8 ib_converter3 0 diode_load
xdiode9 ib_converter_clock 0 diode_load
{diode}
.control
set num_threads=1
{body}
.endc
.end
"""

COMPARATORS = """boophase comparator trip offsets
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
iref vdd iref 100u

{clock}
xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias
xclock clk_p clk_n latchp latchn convp convn ib_clock vdd 0 clock_buffer
{comparators}
xconverter_clock convp convn clk_out ib_converter_clock vdd 0 cml_to_cmos
xdiode0 ib_buffer_i 0 diode_load
xdiode1 ib_buffer_q 0 diode_load
xdiode2 ib_preamp 0 diode_load
{diode}
.control
set num_threads=1
save {saved}
stop when time > {start}
tran 10p {stop}
let stepend = {start}
{body}
.endc
.end
"""

COMPARATOR = """* comparator {channel}, differential input from two sources through the gain stage's load
vcm{channel}p ecm{channel}p 0 dc {common}
vcm{channel}n ecm{channel}n 0 dc {common}
rin{channel}p ecm{channel}p in{channel}p {ohms}
rin{channel}n ecm{channel}n in{channel}n {ohms}
xcomparator{channel} in{channel}p in{channel}n latchp latchn c{channel}p c{channel}n ib_comparator{channel} vdd 0 comparator
xconverter{channel} c{channel}p c{channel}n d{channel} ib_converter{channel} vdd 0 cml_to_cmos
"""


def sweep_text(channel):
    """Sweep along the channel's direction and echo each stage's zero crossing at the pins and the gain."""
    angle = math.radians(45 * channel)
    cosine, sine = math.cos(angle), math.sin(angle)
    nodes = {"buffer": f"(v(bip) - v(bin)) * {cosine:.12f} + (v(bqp) - v(bqn)) * {sine:.12f}",
             "sum": f"v(xpreamp.s{channel}p) - v(xpreamp.s{channel}n)",
             "gain": f"v(o{channel}p) - v(o{channel}n)"}
    lines = [f"alterparam cosine = {cosine:.12f}", f"alterparam sine = {sine:.12f}", "reset",
             f"dc vsweep {-SWEEP} {SWEEP} 0.0005",
             f"let pin = (v(i_p) - v(i_n)) * {cosine:.12f} + (v(q_p) - v(q_n)) * {sine:.12f}"]
    for stage in STAGES:
        lines += [f"let out_{stage} = {nodes[stage]}", f"meas dc zero_{stage} when out_{stage} = 0",
                  f"meas dc pin_{stage} find pin at = zero_{stage}", f'echo "crossing {channel} {stage} $&pin_{stage}"']
    lines += ["let slope_pin = deriv(pin)", "let slope_out = deriv(out_gain)",
              "meas dc gain_pin find slope_pin at = zero_gain", "meas dc gain_out find slope_out at = zero_gain",
              "let gain = gain_out / gain_pin",
              "meas dc common find v(o{0}p) at = zero_gain".format(channel),
              f'echo "gain {channel} $&gain $&common"']
    return "\n".join(lines)


def comparator_step():
    text = ""
    for channel in range(4):
        text += (f"let value = common{channel} + input{channel} / 2\nalter vcm{channel}p dc = $&value\n"
                 f"let value = common{channel} - input{channel} / 2\nalter vcm{channel}n dc = $&value\n")
    text += f"let stepend = stepend + {STEP}\ndelete all\nstop when time > $&stepend\nresume\nlet last = length(time) - 1\n"
    return text + "".join(f"let decision{channel} = v(c{channel}p)[last] gt v(c{channel}n)[last]\n" for channel in range(4))


def search_text(commons):
    """Successive approximation of all four comparators' trip points at once."""
    lines = [f"let common{channel} = {common}" for channel, common in enumerate(commons)]
    for channel in range(4):
        lines += [f"let low{channel} = {-HALF_BRACKET}", f"let high{channel} = {HALF_BRACKET}"]
    lines += [f"let input{channel} = low{channel}" for channel in range(4)]
    lines += [comparator_step()] + [f"let decision_low{channel} = decision{channel}" for channel in range(4)]
    lines += [f"let input{channel} = high{channel}" for channel in range(4)]
    lines += [comparator_step()] + [f'echo "bracket {channel} $&decision_low{channel} $&decision{channel}"' for channel in range(4)]
    for _ in range(HALVINGS):
        lines += [f"let input{channel} = (low{channel} + high{channel}) / 2" for channel in range(4)]
        lines += [comparator_step()]
        lines += [f"if decision{channel} eq decision_low{channel}\n  let low{channel} = input{channel}\n"
                  f"else\n  let high{channel} = input{channel}\nend" for channel in range(4)]
    lines += [f'let trip = (low{channel} + high{channel}) / 2\necho "trip {channel} $&trip"' for channel in range(4)]
    return "\n".join(lines)


def parse(output, pattern, what, count):
    found = re.findall(pattern, output, re.MULTILINE)
    if len(found) != count:
        raise IncompleteResult(f"expected {count} {what}, got {len(found)}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = bench.header()
    try:
        front = bench.run(folder, "front_end", FRONT_END.format(
            header=header, netlist=netlist, diode=DIODE, body="\n".join(sweep_text(channel) for channel in range(4))))
        crossings = {(int(channel), stage): float(value) for channel, stage, value in
                     parse(front, r"^crossing (\d) (\w+) (\S+)$", "stage crossings", 4 * len(STAGES))}
        gains = {int(channel): (float(gain), float(common)) for channel, gain, common in
                 parse(front, r"^gain (\d) (\S+) (\S+)$", "channel gains", 4)}

        comparators = "\n".join(COMPARATOR.format(channel=channel, common=gains[channel][1], ohms=SOURCE_OHMS)
                                for channel in range(4))
        saved = " ".join(f"v(c{channel}p) v(c{channel}n)" for channel in range(4))
        stop = START + (HALVINGS + 3) * STEP
        back = bench.run(folder, "comparators", COMPARATORS.format(
            header=header, netlist=netlist, clock=bench.CLOCK, diode=DIODE, comparators=comparators, saved=saved, start=START, stop=f"{stop:.4g}",
            body=search_text([gains[channel][1] for channel in range(4)])))
        for channel, low, high in parse(back, r"^bracket (\d) (\S+) (\S+)$", "comparator brackets", 4):
            check_bracket(float(low), float(high))
        trips = {int(channel): float(trip) for channel, trip in parse(back, r"^trip (\d) (\S+)$", "comparator trips", 4)}
    except (RuntimeError, IncompleteResult) as error:
        print(f"offsets: {error}")
        return 1

    # each stage's share is the step in its crossing, at the pins
    print("channel  buffer  pairs+loads  gain stage  comparator  total (mV at the pins)   gain to comparator")
    offsets = []
    for channel in range(4):
        buffer, summed, gained = (crossings[channel, stage] for stage in STAGES)
        comparator = trips[channel] / gains[channel][0]
        total = gained + comparator
        offsets.append(total)
        print(f"{channel:7d} {1e3 * buffer:7.2f} {1e3 * (summed - buffer):12.2f} {1e3 * (gained - summed):11.2f} "
              f"{1e3 * comparator:11.2f} {1e3 * total:8.2f} {gains[channel][0]:22.2f}")
        print(f"offset{channel}_mv = {1e3 * total:.3f}")
        print(f"comparator{channel}_mv = {1e3 * trips[channel]:.3f}")
    print(f"cases_judged = {len(offsets)}")
    print(f"pa_deg = {phase_accuracy(trip_widths(offset_trip_angles(offsets, AMPLITUDE))):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
