import os
from collections import defaultdict
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase import bench

PEAK = 0.6
# a conducting device carries at least this share of its pair's tail
CONDUCTING = 0.1

DECK = """boophase headroom at the 600 mV peak with the clock static
.include {header}
.include {netlist}
.include {root}/circuits/boophase.sp
.param emf=0.1 clock=0.2

vsupply vdd 0 {{vdd}}
iref vdd iref 100u
vip eip 0 dc {{1.1 + emf/2}}
vin ein 0 dc {{1.1 - emf/2}}
vqp eqp 0 dc 1.1
vqn eqn 0 dc 1.1
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50
vcp ecp 0 dc {{1.1 + clock}}
vcn ecn 0 dc {{1.1 - clock}}
rcp ecp clk_p 50
rcn ecn clk_n 50
xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

.control
set num_threads=1
op
let ratio = (v(i_p) - v(i_n)) / 0.1
let emf_peak = {peak} / ratio
set emf_peak = "$&emf_peak"
alterparam emf = $emf_peak
{phases}
.endc
.end
"""

PHASE = """alterparam clock = {clock}
reset
op
let pin = v(i_p) - v(i_n)
echo "pin_amplitude = $&pin"
{probes}"""

# (group, path of the block instance, devices, role)
GROUPS = [("input buffer I", "xbuffer_i", ["xm1", "xm2"], "pair"), ("input buffer I", "xbuffer_i", ["xm3", "xm4"], "tail"),
          ("input buffer Q", "xbuffer_q", ["xm1", "xm2"], "pair"), ("input buffer Q", "xbuffer_q", ["xm3", "xm4"], "tail")]
GROUPS += [(f"unit pair {unit}", "xcore.xpreamp", [f"xma{unit}", f"xmb{unit}"], "pair") for unit in range(8)]
GROUPS += [(f"unit pair {unit}", "xcore.xpreamp", [f"xmt{unit}"], "tail") for unit in range(8)]
GROUPS += [(f"gain stage {channel}", "xcore.xpreamp", [f"xmg{channel}a", f"xmg{channel}b"], "pair") for channel in range(4)]
GROUPS += [(f"gain stage {channel}", "xcore.xpreamp", [f"xmgt{channel}"], "tail") for channel in range(4)]
for channel in range(4):
    block = f"xcore.xcomparator{channel}"
    GROUPS += [(f"comparator {channel} master", block, ["xm1", "xm2"], "input pair"), (f"comparator {channel} master", block, ["xm3", "xm4"], "cross pair"),
               (f"comparator {channel} master", block, ["xm5", "xm6"], "clock pair"), (f"comparator {channel} master", block, ["xm7"], "tail"),
               (f"comparator {channel} slave", block, ["xm8", "xm9"], "input pair"), (f"comparator {channel} slave", block, ["xm10", "xm11"], "cross pair"),
               (f"comparator {channel} slave", block, ["xm12", "xm13"], "clock pair"), (f"comparator {channel} slave", block, ["xm14"], "tail")]
GROUPS += [("clock stage 1", "xcore.xclock", ["xm1", "xm2"], "clock pair"), ("clock stage 1", "xcore.xclock", ["xm3"], "tail"),
           ("clock stage 2", "xcore.xclock", ["xm4", "xm5"], "clock pair"), ("clock stage 2", "xcore.xclock", ["xm6"], "tail")]
GROUPS += [(f"converter {name}", f"xconverter{name}", ["xm3", "xm4"], "pair") for name in ["0", "1", "2", "3", "_clock"]]
GROUPS += [(f"converter {name}", f"xconverter{name}", ["xm2"], "tail") for name in ["0", "1", "2", "3", "_clock"]]


def device(path, name):
    model = "sky130_fd_pr__nfet_01v8_lvt" if path.startswith("xbuffer") and name in ("xm1", "xm2") else "sky130_fd_pr__nfet_01v8"
    return f"@m.xdut.{path}.{name}.m{model}"


def probes():
    lines = []
    for index, (_, path, names, _) in enumerate(GROUPS):
        for position, name in enumerate(names):
            handle = device(path, name)
            lines.append(f'let margin = {handle}[vds] - {handle}[vdsat]\nlet current = {handle}[id]\n'
                         f'echo "device {index} {position} $&margin $&current"')
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = bench.header()
    phases = "\n".join(PHASE.format(clock=clock, probes=probes()) for clock in (0.2, -0.2))
    deck = DECK.format(header=header, netlist=netlist, root=bench.ROOT, peak=PEAK, phases=phases)
    try:
        output = bench.run(folder, "headroom", deck)
    except RuntimeError as error:
        print(f"headroom: {error}")
        return 1

    found = re.findall(r"^device (\d+) (\d+) (\S+) (\S+)$", output, re.MULTILINE)
    count = sum(len(names) for _, _, names, _ in GROUPS)
    if len(found) != 2 * count:
        print(f"headroom: expected {2 * count} device results, got {len(found)}")
        return 1

    # per group and clock phase, the least margin of the devices that conduct
    worst = defaultdict(lambda: {"clock high": [], "clock low": []})
    for phase, start in (("clock high", 0), ("clock low", count)):
        for index, position, margin, current in found[start:start + count]:
            group, _, _, role = GROUPS[int(index)]
            worst[group, role][phase].append((float(margin), abs(float(current))))
    print(f"{'block':28s} {'devices':12s} {'clock high':>11s} {'clock low':>11s}  (vds - vdsat in V, conducting devices)")
    # every tail is meant to stay 0.1 V above saturation; clock pairs may switch in triode, and a
    # converter's gain-side device leaves saturation while it holds the gain node low
    tails, pairs = [], []
    for (group, role), phases in worst.items():
        cells = []
        for phase in ("clock high", "clock low"):
            largest = max(current for _, current in phases[phase])
            cells.append(min(margin for margin, current in phases[phase] if current >= CONDUCTING * largest))
        if role == "tail":
            tails += cells
        elif "pair" in role and role != "clock pair" and not group.startswith("converter"):
            pairs += cells
        print(f"{group:28s} {role:12s} {cells[0]:11.3f} {cells[1]:11.3f}")
    print(f"pin_amplitude_mv = {1e3 * bench.value(output, 'pin_amplitude'):.1f}")
    print(f"least_tail_margin_v = {min(tails):.3f}")
    print(f"least_pair_margin_v = {min(pairs):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
