import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from boophase.waveforms import read_wrdata

CHANNELS = ["c0", "c1", "c2", "c3"]
CROSSINGS = 8


def crossings(angle, signal):
    """Angles and slopes (V/deg) of the zero crossings of one combined channel."""
    found = []
    for index in np.nonzero(np.sign(signal[:-1]) * np.sign(signal[1:]) < 0)[0]:
        step = angle[index + 1] - angle[index]
        slope = (signal[index + 1] - signal[index]) / step
        found.append((angle[index] - signal[index] / slope, slope))
    return found


def read(folder, name):
    data = read_wrdata(folder / name, CHANNELS + ["pin_i", "pin_q"])
    amplitude = (np.max(np.abs(data["pin_i"])) + np.max(np.abs(data["pin_q"]))) / 2
    result = []
    for channel in CHANNELS:
        result.extend((channel, angle, slope / amplitude) for angle, slope in crossings(data["time"], data[channel]))
    return amplitude, result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    small_amplitude, small = read(folder, "slope_100.dat")
    large_amplitude, large = read(folder, "slope_600.dat")
    print(f"pin amplitudes: {1000 * small_amplitude:.1f} mV and {1000 * large_amplitude:.1f} mV")
    if len(small) != CROSSINGS or len(large) != CROSSINGS:
        print(f"slope: expected {CROSSINGS} crossings at each amplitude, got {len(small)} and {len(large)}")
        return 1
    ratios = []
    for (channel, angle, slope), (_, large_angle, large_slope) in zip(small, large):
        ratio = large_slope / slope
        ratios.append(ratio)
        print(f"{channel} crossing {angle:7.2f} deg (600 mV: {large_angle:7.2f}) slope ratio {ratio:.3f}")
    print(f"cases_judged = {len(ratios)}")
    print(f"ratio = {min(ratios):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
