import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import mismatch
import model
from boophase import bench
from boophase.measures import IncompleteResult, phase_accuracy, sector_widths

# one slow turn, 0.1 deg a clock, to match the trip searches' resolution
CLOCKS = 3600
FREQUENCY = 1 / (CLOCKS * bench.PERIOD)
# a mismatch sample's trip points lie up to several mV from zero at the pins
HALF_BRACKET = 12.8e-3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    searches = [mismatch.crossing_text(index, channel, angle, "xdut.")
                for index, (channel, angle) in enumerate(mismatch.CROSSINGS)]
    try:
        parameters, output = model.extract(folder, schematic_core=True, extra_body="\n".join(searches),
                                           extra_stop=len(mismatch.CROSSINGS) * (mismatch.HALVINGS + 2) * mismatch.STEP,
                                           half_bracket=HALF_BRACKET)
        trips, trip_widths = mismatch.trip_results(output)
        words = model.run_model(folder, parameters, model.AMPLITUDE, FREQUENCY,
                                model.first_sample_phase(FREQUENCY, 0.05), CLOCKS)
        model_widths = sector_widths(words, step_deg=360 / CLOCKS)
    except (RuntimeError, ValueError, IncompleteResult, FileNotFoundError) as error:
        print(f"model_seeds: {error}")
        return 1

    model.print_parameters(parameters)
    print("sector widths from the trip angles (deg): " + " ".join(f"{width:.1f}" for width in trip_widths))
    print("sector widths of the model (deg):         " + " ".join(f"{width:.1f}" for width in model_widths))
    trip_pa = phase_accuracy(trip_widths)
    model_pa = phase_accuracy(model_widths)
    print(f"trip_pa_deg = {trip_pa:.2f}")
    print(f"model_pa_deg = {model_pa:.2f}")
    print(f"cases_judged = {len(trips)}")
    print(f"pa_gap_deg = {abs(model_pa - trip_pa):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
