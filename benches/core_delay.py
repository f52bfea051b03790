import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, skew_ps
from boophase.waveforms import read_wrdata, swing_levels, transition_times

OVERDRIVE = 10e-3
# steps change 0.35 ns after a falling clock edge, with 75 ps ramps
FIRST_STEP = bench.FIRST_FALL + 0.35e-9
RAMP = 75e-12
# per channel: settle low, step high (rising decision), step low (falling decision), hold
PATTERN = [-1, 1, -1, -1]
# ngspice's error line for a measure that found no crossing in its window
NO_CROSSING = r"Error: measure\s+output(\d)(rise|fall)\s+when\(WHEN\) : out of interval"
LATCH = ["v(xcore.latchp)", "v(xcore.latchn)"]
# latch clock edges are timed over whole periods from the middle of the first low clock phase
LATCH_BEGIN = bench.FIRST_FALL + bench.PERIOD / 4

DECK = """boophase core, clock-edge-to-decision delay of each channel at 10 mV
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}

* the bias block's 50 uA mirror outputs
ipreamp vdd ib_preamp 50u
icomparator0 vdd ib_comparator0 50u
icomparator1 vdd ib_comparator1 50u
icomparator2 vdd ib_comparator2 50u
icomparator3 vdd ib_comparator3 50u
iclock vdd ib_clock 50u

* the input buffers' outputs: 405 ohm at vdd - 0.3 V, stepped along each channel's direction
vcommon common 0 {{vdd - 0.3}}
vip eip common pwl({i_plus})
vin ein common pwl({i_minus})
vqp eqp common pwl({q_plus})
vqn eqn common pwl({q_minus})
rip eip bip 405
rin ein bin 405
rqp eqp bqp 405
rqn eqn bqn 405

{clock}
xcore bip bin bqp bqn clk_p clk_n c0p c0n c1p c1n c2p c2n c3p c3n convp convn ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock vdd 0 core

* the converters' input pairs, 3/0.15 um, on each output
{loads}

* the clock converter's input pair and the 10 fF wire estimate of boophase.sp on each first-stage
* output; without them the latch clock's edges come out 11 ps faster than in the whole circuit at ss_hot
xloadconvp 0 convp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xloadconvn 0 convn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwireconvp convp 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwireconvn convn 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stop} 0 20p
wrdata latch.dat {latch}
let clock = v(clk_p) - v(clk_n)
{measures}
.endc
.end
"""


def waveform(levels, scale):
    """PWL points that hold each step's level and ramp between them (the source's side of half a pair)."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        start = FIRST_STEP + (index - 1) * bench.PERIOD
        points += [(start, levels[index - 1]), (start + RAMP, level)]
    return " ".join(f"{time:.4g} {scale * value:.6g}" for time, value in points)


def latch_edges(path, stop):
    """The latch clock's 20-80 % rise and 80-20 % fall times over every whole period of the run,
    with its settled levels; every period must hold one edge of each."""
    data = read_wrdata(path, LATCH)
    periods = int((stop - LATCH_BEGIN) / bench.PERIOD)
    end = LATCH_BEGIN + periods * bench.PERIOD
    latch = data[LATCH[0]] - data[LATCH[1]]
    levels = swing_levels(data["time"], latch, LATCH_BEGIN, end)
    rises, falls = transition_times(data["time"], latch, *levels, LATCH_BEGIN, end)
    if len(rises) != periods or len(falls) != periods:
        raise IncompleteResult(f"expected {periods} rising and falling latch clock edges, got {len(rises)} and {len(falls)}")
    return rises, falls, levels


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = bench.header()
    i_levels, q_levels, measures = [0.0], [0.0], []
    for channel in range(4):
        angle = math.radians(45 * channel)
        for position, sign in enumerate(PATTERN):
            i_levels.append(sign * OVERDRIVE * math.cos(angle))
            q_levels.append(sign * OVERDRIVE * math.sin(angle))
            if position in (1, 2):
                # level n ramps in 0.35 ns after falling edge n - 1 and is sampled by falling edge n
                sample = bench.FIRST_FALL + (len(i_levels) - 1) * bench.PERIOD
                edge = "rise" if sign > 0 else "fall"
                # a decision is looked for until the next sampling edge; where none comes, the measure
                # fails with NO_CROSSING and the zero set before it keeps the delay's let defined
                measures += [f"meas tran clock{channel}{edge} when clock = 0 fall = 1 from = {sample - 0.2e-9:.4g}",
                             f"let output{channel}{edge} = 0",
                             f"meas tran output{channel}{edge} when output{channel} = 0 {edge} = 1 from = {sample - 0.2e-9:.4g}"
                             f" to = {sample + bench.PERIOD - 0.2e-9:.4g}",
                             f"let delay = output{channel}{edge} - clock{channel}{edge}",
                             f'echo "delay {channel} {edge} $&delay"']
    stop = FIRST_STEP + len(i_levels) * bench.PERIOD
    outputs = [f"let output{channel} = v(c{channel}p) - v(c{channel}n)" for channel in range(4)]
    loads = "\n".join(f"xload{channel}{side} 0 c{channel}{side} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"
                      for channel in range(4) for side in "pn")
    deck = DECK.format(header=header, netlist=netlist, clock=bench.CLOCK, i_plus=waveform(i_levels, 0.5), i_minus=waveform(i_levels, -0.5),
                       q_plus=waveform(q_levels, 0.5), q_minus=waveform(q_levels, -0.5), loads=loads,
                       stop=f"{stop:.4g}", latch=" ".join(LATCH), measures="\n".join(outputs + measures))
    try:
        output = bench.run(folder, "core_delay", deck, expected=NO_CROSSING)
        found = re.findall(r"^delay (\d) (rise|fall) (\S+)$", output, re.MULTILINE)
        if len(found) != 8:
            raise IncompleteResult(f"expected 8 delays, got {len(found)}")
        failed = set(re.findall(NO_CROSSING, output))
        delays, missed = [], []
        for channel, edge, delay in found:
            if (channel, edge) in failed:
                missed.append(f"{channel} {edge}")
                continue
            delay = 1e12 * float(delay)
            if not 0 < delay < 1000:
                raise IncompleteResult(f"the {edge} decision of channel {channel} lies outside 0 to 1000 ps: {delay:.0f} ps")
            delays.append(delay)
        rises, falls, levels = latch_edges(folder / "latch.dat", stop)
    except (OSError, RuntimeError, ValueError, IncompleteResult) as error:
        print(f"core_delay: {error}")
        return 1
    print("clock to decision (ps), rising and falling by channel: " + " ".join(f"{delay:.0f}" for delay in delays))
    print(f"decisions = {len(delays)}")
    print(f"latch clock (latchp - latchn) from {levels[0]:.3f} to {levels[1]:.3f} V, {len(rises)} rising and {len(falls)} falling edges timed")
    print(f"latch_rise_ps = {1e12 * rises.max():.1f}")
    print(f"latch_fall_ps = {1e12 * falls.max():.1f}")
    if missed:
        # a channel that makes no decision has no delay, so the skew is left unprinted and its row fails
        print("no decision within a clock period of the step (channel, edge): " + ", ".join(missed))
        return 0
    print(f"skew_ps = {skew_ps(delays):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
