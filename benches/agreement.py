import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model
import phasor_post
from boophase import bench
from boophase.measures import IncompleteResult, phase_accuracy, sector_widths

# the phasor turn of benches/phasor.sp: 2.5 MHz, 200 counted clocks from 0.9 deg
FREQUENCY = 2.5e6
START_DEG = 0.9


def transistor_phasor(folder):
    """The whole circuit's phasor turn at 100 mV; return its captured words and its pin amplitude."""
    header, netlist = bench.header()
    deck = (bench.ROOT / "benches" / "phasor.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace(".include circuits/boophase.sp", bench.whole_circuit())
    body = body.replace("$ROOT", str(bench.ROOT))
    deck = f"{title}\n.include {header}\n.include {netlist}\n.param amp={model.AMPLITUDE}\n{body}"
    output = bench.run(folder, "phasor", deck)
    return phasor_post.captured_words(folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))), \
        bench.value(output, "pin_amplitude_mv") / 1000


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        parameters, _ = model.extract(folder, schematic_core=False)
        model_words = model.run_model(folder, parameters, model.AMPLITUDE, FREQUENCY,
                                      model.first_sample_phase(FREQUENCY, START_DEG), phasor_post.COUNTED)
        model_pa = phase_accuracy(sector_widths(model_words))
        words, pin = transistor_phasor(folder)
        transistor_pa = phase_accuracy(sector_widths(words))
    except (RuntimeError, ValueError, IncompleteResult, FileNotFoundError) as error:
        print(f"agreement: {error}")
        return 1

    model.print_parameters(parameters)
    print(f"transistor phasor at {1000 * pin:.1f} mV at the pins")
    print(f"transistor_pa_deg = {transistor_pa:.2f}")
    print(f"model_pa_deg = {model_pa:.2f}")
    print(f"pa_gap_deg = {abs(model_pa - transistor_pa):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
