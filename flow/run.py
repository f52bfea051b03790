"""The decoder's flow bench: code's input delays and clk_out's edge from the extracted macro, the stock
OpenROAD flow for sky130hd, and OpenSTA on the routed block at each of its Liberty corners."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench
from boophase.measures import IncompleteResult, check_pin_amplitude
from boophase.waveforms import falling_edges, read_wrdata, rising_edges, transition_times

FLOW = bench.ROOT / "flow"
WORK = bench.ROOT / "build" / "flow"
ORFS = WORK / "orfs"
STEPS = "sky130hd/decoder/base"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBERTY_DIR = KIT / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Corners of the extracted macro (process, supply, temperature, passives): the slow corner at both
# temperature ends gives code's latest edges, and the fast cold corner its earliest.
MACRO_CORNERS = {"ss_hot": ("ss", 1.62, 125, "high"), "ss_cold": ("ss", 1.62, -40, "high"),
                 "ff_cold": ("ff", 1.98, -40, "low")}
LATE = ("ss_hot", "ss_cold")
EARLY = ("ff_cold",)

# The decoder is timed with each Liberty alone, the slow one at both temperature ends (the kit gives
# it at 1.60 V) and the fast one, against the macro's edges at the same corner: the decoder and the
# macro share the die.
TIMING_CORNERS = {"slow_hot": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "ss_hot"),
                  "slow_cold": ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "ss_cold"),
                  "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "ff_cold")}

# The decoder's input cells on the macro's pins, first as the flow places them (buffer_ports' buf_2 on
# each input, the clock tree's root buffer on clk), then as the routed block has them, and the wire
# between the macro and the decoder
PORTS = [f"code{bit}" for bit in range(4)] + ["clk_out"]
FIRST_LOADS = dict({f"code{bit}": "sky130_fd_sc_hd__buf_2" for bit in range(4)}, clk_out="sky130_fd_sc_hd__clkbuf_8")
WIRE_FF = dict({f"code{bit}": 10 for bit in range(4)}, clk_out=40)

# 100 mV at the pins, I and Q at the centres of sectors 4 and 0 in alternate clocks from the sector
# 0 of the operating point, so that every code bit changes at every clk_out edge
AMPLITUDE = 0.1
SECTORS = (202.5, 22.5)
# steps start 0.35 ns after a falling (sampling) clock edge, as in the decision bench
START = bench.FIRST_FALL + 0.35e-9
STEPS_RUN = 3
# a decision reaches the code pins on the second clk_out edge after its step begins
FIRST_JUDGED = START + 1.5 * bench.PERIOD
MAX_STEP = "20p"

DECK = """boophase macro, clk_out and code edges at {corner}
{models}
.include {netlist}
.include {cells}
.temp {temp}
.param vdd={vdd}

{stimulus}
xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

* the decoder's input cells and the wire between the macro and the decoder
{loads}

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{ratio}
save {saved}
{body}
wrdata macro.dat {saved}
.endc
.end
"""

SAVED = ["v(clk_p)", "v(clk_n)", "v(clk_out)", "v(i_p)", "v(i_n)"] + [f"v(code{bit})" for bit in range(4)]


def models(process, passives):
    """The kit's model files of one corner, the list that its library section and signoff's header
    include. Including them directly takes 0.2 s, against 4 s for a .lib call on sky130.lib.spice."""
    kit = KIT / "libs.tech" / "combined"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{passives}__cap_{passives}.spice", f"rescap/res_{passives}__cap_{passives}__lin.spice"]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    return "\n".join(lines + [f".include {kit / name}" for name in files])


def loads(cells):
    lines = []
    for port in PORTS:
        lines += [f"xload_{port} {port} 0 0 vdd vdd load_{port} {cells[port]}", f"cwire_{port} {port} 0 {WIRE_FF[port]}f"]
    return "\n".join(lines)


def stimulus_text():
    """The steps of the run: I and Q at the two sector centres in turn, one clock each."""
    lines = [bench.start(START, f"{START + (STEPS_RUN + 1) * bench.PERIOD:.4g}", MAX_STEP)]
    for index in range(STEPS_RUN):
        angle = math.radians(SECTORS[index % 2])
        lines.append(bench.step(f"{AMPLITUDE * math.cos(angle):.9f}", f"{AMPLITUDE * math.sin(angle):.9f}",
                                bench.PERIOD))
        if index == 0:
            lines += ["let pin = v(i_p)[last] - v(i_n)[last]", 'echo "pin_i = $&pin"']
    lines.append(f"let stepend = stepend + {bench.PERIOD}\ndelete all\nstop when time > $&stepend\nresume")
    return "\n".join(lines)


def macro_edges(corner, netlist, cells):
    """clk_p to clk_out, clk_out to each code bit (vdd/2 to vdd/2) and the 20-80 % edges of clk_out and
    the code bits, in ns, from the extracted macro at one corner."""
    process, vdd, temp, passives = MACRO_CORNERS[corner]
    folder = WORK / "macro" / corner
    folder.mkdir(parents=True, exist_ok=True)
    # the kit's init selects the hsa mode in which the models read nf, as signoff's runs do
    shutil.copy(KIT / "libs.tech" / "ngspice" / "spinit", folder / ".spiceinit")
    deck = DECK.format(corner=corner, models=models(process, passives), netlist=netlist, temp=temp, vdd=vdd,
                       cells=KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
                       stimulus=bench.STIMULUS.format(vdd=vdd), loads=loads(cells), ratio=bench.RATIO,
                       saved=" ".join(SAVED), body=stimulus_text())
    output = bench.run(folder, "macro", deck)
    # the first step puts I at its projection, 100 mV cos(202.5 deg) at the pins
    check_pin_amplitude(-bench.value(output, "pin_i"), -AMPLITUDE * math.cos(math.radians(SECTORS[0])))
    data = read_wrdata(folder / "macro.dat", SAVED)
    time = data["time"]
    end = time[-1]

    clock = rising_edges(time, data["v(clk_p)"] - data["v(clk_n)"], 0.0)
    clock_out = rising_edges(time, data["v(clk_out)"], vdd / 2)
    judged = [edge for edge in clock_out if FIRST_JUDGED < edge < end - 0.5 * bench.PERIOD]
    if len(judged) < 2:
        raise IncompleteResult(f"{len(judged)} clk_out edges to judge at {corner}, at least 2 are needed")
    clock_delays = []
    for edge in judged:
        before = clock[clock < edge]
        if not len(before) or edge - before[-1] > bench.PERIOD:
            raise IncompleteResult(f"no clk_p edge within a clock before the clk_out edge at {1e9 * edge:.3f} ns")
        clock_delays.append(edge - before[-1])

    code_delays, code_edges = [], []
    for bit in range(4):
        signal = data[f"v(code{bit})"]
        crossings = np.sort(np.concatenate([rising_edges(time, signal, vdd / 2), falling_edges(time, signal, vdd / 2)]))
        for edge in judged:
            after = crossings[(crossings > edge) & (crossings < edge + bench.PERIOD / 2)]
            if len(after) != 1:
                raise IncompleteResult(f"code{bit} crosses vdd/2 {len(after)} times in the half clock after the "
                                       f"clk_out edge at {1e9 * edge:.3f} ns at {corner}, where it should change once")
            code_delays.append(after[0] - edge)
        rises, falls = transition_times(time, signal, 0.0, vdd, judged[0], end)
        if not len(rises) or not len(falls):
            raise IncompleteResult(f"code{bit} has {len(rises)} rises and {len(falls)} falls to time at {corner}")
        code_edges += list(rises) + list(falls)
    clock_rises, _ = transition_times(time, data["v(clk_out)"], 0.0, vdd, judged[0] - 0.5 * bench.PERIOD, end)
    if len(clock_rises) < len(judged):
        raise IncompleteResult(f"{len(clock_rises)} timed clk_out rises at {corner}, fewer than the judged edges")
    return {"clock": (1e9 * min(clock_delays), 1e9 * max(clock_delays)),
            "code": (1e9 * min(code_delays), 1e9 * max(code_delays)),
            "code_slew": (1e9 * min(code_edges), 1e9 * max(code_edges)),
            "clock_slew": (1e9 * min(clock_rises), 1e9 * max(clock_rises))}


def constraints(edges, late, early):
    """The SDC's figures: code's latest delay and slowest edge over the late corners, its earliest
    delay and fastest edge over the early ones, and clk_out's edge the same way."""
    figures = {}
    for name, key in (("CODE_DELAY", "code"), ("CODE_SLEW", "code_slew"), ("CLK_SLEW", "clock_slew")):
        figures[f"{name}_MAX_NS"] = max(edges[corner][key][1] for corner in late)
        figures[f"{name}_MIN_NS"] = min(edges[corner][key][0] for corner in early)
    return {key: f"{value:.4f}" for key, value in figures.items()}


def run(command, log, variables):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=dict(os.environ, **variables))
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed, see {log}")
    return log.read_text()


def openroad(step, corner, variables):
    variables = dict(variables, TIMING_STEP=step, TIMING_LIB=str(LIBERTY_DIR / TIMING_CORNERS[corner][0]),
                     TIMING_ODB=str(ORFS / "results" / STEPS / "5_route.odb"), TIMING_SDC=str(FLOW / "decoder.sdc"),
                     TIMING_RC_RULES=str(Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "rcx_patterns.rules"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")]
    return run(command, WORK / f"{step}_{corner}.log", variables)


def routed_loads(text):
    """The input that the routed decoder hangs on each code port and on clk: one buffer's A pin each,
    which the macro's simulation can put on its pin."""
    found = {}
    for port, pin, cell in re.findall(r"^port (\S+): (\S+) (\S+)$", text, re.MULTILINE):
        found.setdefault(port, []).append((pin, cell))
    cells = {}
    for port in PORTS:
        name = "clk" if port == "clk_out" else f"code[{port[-1]}]"
        pins = found.get(name, [])
        if len(pins) != 1 or not pins[0][0].endswith("/A") or not re.fullmatch(r"sky130_fd_sc_hd__(clk)?buf_\d+", pins[0][1]):
            raise RuntimeError(f"the routed decoder hangs {pins} on {name}, where the macro's simulation needs one buffer input")
        cells[port] = pins[0][1]
    return cells


def slack(text, name):
    value = bench.value(text, name)
    if not math.isfinite(value):
        raise RuntimeError(f"{name} is {value}: no path was timed")
    return value


def route_violations():
    """The detailed router's last count, which must agree with its DRC report."""
    log = (ORFS / "logs" / STEPS / "5_2_route.log").read_text()
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise RuntimeError("the detailed router printed no violation count")
    report = (ORFS / "reports" / STEPS / "5_route_drc.rpt").read_text()
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise RuntimeError(f"the router counted {counts[-1]} violations and its report lists {listed}")
    return listed


def main():
    for tool in ("ngspice", "openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    _, netlist = bench.header()
    if "boophase" not in bench.extracted(netlist):
        raise RuntimeError(f"{netlist} holds no extracted boophase macro")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # clk_out and code at the decoder's pins, from the extracted macro with the inputs that the flow
    # first places on them
    edges = {corner: macro_edges(corner, netlist, FIRST_LOADS) for corner in MACRO_CORNERS}

    # flow, which repairs all its corners against one set of constraints: the latest over the slow
    # corners and the earliest at the fast one
    variables = constraints(edges, LATE, EARLY)

    make = ["make", "-j1", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={ORFS}",
            "route"]
    run(make, WORK / "flow.log", variables)
    violations = route_violations()

    # the macro again where repair has changed the decoder's inputs
    cells = routed_loads(openroad("pins", "slow_cold", {}))
    if cells != FIRST_LOADS:
        print(f"the routed inputs {cells} differ from the first ones, so the macro is simulated again with them")
        edges = {corner: macro_edges(corner, netlist, cells) for corner in MACRO_CORNERS}

    # timing, each Liberty alone with the macro's edges at the same corner
    slacks = {}
    outputs = {}
    timed = {}
    for corner, (_, macro) in TIMING_CORNERS.items():
        timed[corner] = constraints(edges, [macro], [macro])
        text = openroad("timing", corner, timed[corner])
        slacks[corner] = {name: slack(text, f"{name}_slack_ns") for name in ("setup", "hold", "code_hold")}
        outputs[corner] = (bench.value(text, "output_min_ns"), bench.value(text, "output_max_ns"))

    for corner, figures in edges.items():
        print(f"extracted macro at {corner}: clk_p to clk_out {figures['clock'][0]:.4f} to {figures['clock'][1]:.4f} ns, "
              f"clk_out to code {figures['code'][0]:.4f} to {figures['code'][1]:.4f} ns, code 20-80 % edges "
              f"{figures['code_slew'][0]:.4f} to {figures['code_slew'][1]:.4f} ns, clk_out 20-80 % rise "
              f"{figures['clock_slew'][0]:.4f} to {figures['clock_slew'][1]:.4f} ns")
        print(f"clk_out_delay_{corner}_ns = {figures['clock'][1]:.4f}")
        print(f"code_delay_{corner}_ns = {figures['code'][1]:.4f}")
    print("loads of the macro's pins: " + ", ".join(f"{port} one {cells[port]} input and {WIRE_FF[port]} fF" for port in PORTS))
    print("flow constraints: " + ", ".join(f"{key.lower()} {value}" for key, value in variables.items()))
    for corner, figures in timed.items():
        print(f"timing constraints at {corner}: " + ", ".join(f"{key.lower()} {value}" for key, value in figures.items()))
    for corner, figures in slacks.items():
        for name, value in figures.items():
            print(f"{name}_slack_{corner}_ns = {value:.4f}")
    for corner, (early, late) in outputs.items():
        print(f"clk_out to phase and bubble at the {corner} corner: {early:.4f} to {late:.4f} ns")
    print(f"setup_slack_ns = {min(figures['setup'] for figures in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold'] for figures in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, KeyError, ValueError, IncompleteResult) as error:
        print(f"flow: {error}")
        sys.exit(1)
