"""Pieces shared by the command benches: 50 ohm sources, the clock, and one transient that a
control-language search pauses, alters and resumes, two clocks or one clock a step."""

import functools
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2e-9
# clk_p rises mid-ramp at 0.5375 ns + k 2 ns and falls 1 ns later (0.5 ns delay, 75 ps ramps)
FIRST_FALL = 1.5375e-9

RAMP = 75e-12

CLOCK = """* 500 MHz clock, 400 mV peak differential, 60 ps 10-90 edges
vcp ecp 0 pulse(0.9 1.3 0.5n 75p 75p 925p 2n)
vcn ecn 0 pulse(1.3 0.9 0.5n 75p 75p 925p 2n)
rcp ecp clk_p 50
rcn ecn clk_n 50
"""

STIMULUS = """vsupply vdd 0 {{vdd}}
iref vdd iref 100u

* 50 ohm sources at 1.1 V common mode. Each differential EMF ramps in 75 ps (60 ps 10-90)
* from its last level to the one the search sets, starting at the time held on ramp_at.
vi_from i_from 0 dc 0.1
vi_to i_to 0 dc 0.1
vq_from q_from 0 dc 0
vq_to q_to 0 dc 0
vramp_at ramp_at 0 dc 0
bramp ramp 0 v=min(1, max(0, (time - v(ramp_at)) / {ramp}))
bip eip 0 v=1.1 + (v(i_from) + (v(i_to) - v(i_from)) * v(ramp)) / 2
bin ein 0 v=1.1 - (v(i_from) + (v(i_to) - v(i_from)) * v(ramp)) / 2
bqp eqp 0 v=1.1 + (v(q_from) + (v(q_to) - v(q_from)) * v(ramp)) / 2
bqn eqn 0 v=1.1 - (v(q_from) + (v(q_to) - v(q_from)) * v(ramp)) / 2
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50

""".format(ramp=RAMP) + CLOCK

CODE_LOADS = """* decoder input pin and 10 fF of wire on each code bit, decoder clock tree on clk_out
xlc0 code0 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc1 code1 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc2 code2 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlc3 code3 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45
xlclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
"""

# pin-to-EMF ratio from the operating point, with 100 mV of EMF on I
RATIO = """op
let ratio = (v(i_p) - v(i_n)) / 0.1
echo "pin_emf_ratio = $&ratio"
set ratio = "$&ratio"
set emf_i = 0.1
set emf_q = 0
"""

STEP = """let now = time[length(time) - 1]
alter vramp_at dc = $&now
alter vi_from dc = $emf_i
alter vq_from dc = $emf_q
let emf = ({i}) / $ratio
set emf_i = "$&emf"
let emf = ({q}) / $ratio
set emf_q = "$&emf"
alter vi_to dc = $emf_i
alter vq_to dc = $emf_q
let stepend = stepend + {length}
delete all
stop when time > $&stepend
resume
let last = length(time) - 1
"""


def step(i, q, length):
    """Control text for one step: ramp the pins to I and Q (volts, differential, control-language
    expressions), run to the end of the step and leave the last time index in `last`. Comparisons
    in these expressions must use gt and lt, because > redirects output in the control language."""
    return STEP.format(i=i, q=q, length=length)


def start(first_end, stop_time, tmax=None):
    """Control text that opens the transient and pauses it at first_end. Without tmax, ngspice caps
    every time step at the 10 ps print step."""
    limit = f" 0 {tmax}" if tmax else ""
    return f"stop when time > {first_end}\ntran 10p {stop_time}{limit}\nlet stepend = {first_end}\n"


def header():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


@functools.lru_cache(maxsize=None)
def extracted(netlist):
    """Names of the cells that a netlist file holds as Magic extractions (flat)."""
    return set(re.findall(r"^\* (\w+), extracted by Magic$", Path(netlist).read_text(), re.MULTILINE))


def whole_circuit():
    """The include that defines the boophase subcircuit, empty where the netlist holds the extracted top."""
    _, netlist = header()
    if "boophase" in extracted(netlist):
        return ""
    return f".include {ROOT}/circuits/boophase.sp"


def node(*path):
    """A net inside the whole circuit instance xdut by its schematic path, such as node("xcore", "latchp"),
    named as ngspice names it: an extracted cell is flat, so the path below it joins with underscores."""
    _, netlist = header()
    flat = extracted(netlist)
    if "boophase" in flat:
        return "xdut." + "_".join(path)
    if path[0] == "xcore" and "core" in flat:
        return "xdut.xcore." + "_".join(path[1:])
    return "xdut." + ".".join(path)


def channel_nodes(channel):
    """The probes of a channel's gain-stage outputs, positive and negative."""
    return tuple(f"v({node('xcore', f'o{channel}{side}')})" for side in "pn")


def channel_output(channel):
    """A channel's differential gain-stage output, as a control-language expression."""
    return " - ".join(channel_nodes(channel))


def latch_nodes():
    """The probes of the latch clock lines, latchp and latchn, which the four comparators share."""
    return tuple(f"v({node('xcore', f'latch{side}')})" for side in "pn")


def run(folder, name, deck, expected=None):
    """Run one deck in batch mode and return its output; raise on any ngspice error. expected is a
    pattern of error lines that the bench reads as a result (a measure that found no crossing);
    every other error line still raises."""
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line for line in re.findall(r"^\s*Error.*$", output, re.MULTILINE)
              if not (expected and re.fullmatch(expected, line.strip()))]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    return output


def value(output, name):
    """The number echoed as 'name = value'; raise if it is missing."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.MULTILINE)
    if not found:
        raise RuntimeError(f"{name} was not printed")
    return float(found[-1])
