import math
from pathlib import Path

import numpy as np

HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1


class WrdataError(ValueError):
    """An ngspice wrdata file that cannot be read as a complete, ordered record."""


def read_wrdata(path, names):
    """Read named vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names, plus "time" for the
    first column.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")

    with path.open() as stream:
        lines = [(number, line.split()) for number, line in enumerate(stream, start=1)]

    # comment lines ahead of the header are skipped, ngspice itself writes none
    rows = [(number, fields) for number, fields in lines if fields]
    while rows and rows[0][1][0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise WrdataError(f"{path}: no header line")

    header_line, header = rows[0]
    if _is_number(header[0]):
        raise WrdataError(f"{path}:{header_line}: expected a header of vector names (set wr_vecnames)")
    for name in names:
        if header.count(name) != 1:
            found = "missing" if name not in header else "repeated"
            raise WrdataError(f"{path}: vector {name!r} is {found} in the header {header}")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise WrdataError(
                f"{path}:{number}: row has {len(fields)} fields, the header has {len(header)}"
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WrdataError(f"{path}:{number}: field that is not a number in {fields}") from None
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: value that is not finite in {fields}")
        data.append(values)

    if len(data) < 2:
        raise WrdataError(f"{path}: {len(data)} data rows, at least two are needed")
    table = np.array(data)

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WrdataError(f"{path}: time does not increase at data row {index + 1} ({time[index]})")

    result = {"time": time}
    for name in names:
        result[name] = table[:, header.index(name)]
    return result


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise ValueError(f"time {time.shape} and signal {signal.shape} must be 1-D of equal length")
    return time, signal


def rising_edges(time, signal, threshold):
    """Times at which the signal rises through the threshold, linearly interpolated."""
    time, signal = _trace(time, signal)
    below = signal < threshold
    starts = np.flatnonzero(below[:-1] & ~below[1:])

    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = signal[starts], signal[starts + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decision_delay(time, positive, negative, rising, sample, window):
    """Time from the sample instant to the first crossing of positive - negative (upward if rising,
    else downward) within the window after it; None when the output does not cross there."""
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    crossings = rising_edges(time, difference if rising else -difference, 0.0)
    later = crossings[(crossings > sample) & (crossings < sample + window)]
    return later[0] - sample if len(later) else None


def sampling_delay(time, clock, latch_positive, latch_negative, begin, window):
    """Time from the clock's first falling zero crossing after begin to the first falling crossing of
    latch_positive - latch_negative within the window after it; None when either crossing is missing."""
    time, clock = _trace(time, clock)
    falls = rising_edges(time, -clock, 0.0)
    falls = falls[falls > begin]
    if not len(falls):
        return None
    latch = _trace(time, latch_positive)[1] - _trace(time, latch_negative)[1]
    return decision_delay(time, latch, np.zeros_like(latch), False, falls[0], window)


def swing_levels(time, signal, begin, end, points=4001):
    """Settled low and high levels of a two-level signal between begin and end: the medians over
    time of its values below and above the middle of its range."""
    time, signal = _trace(time, signal)
    if not np.all(np.isfinite(signal)):
        raise ValueError("the signal holds a value that is not finite")
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin} to {end} lies outside the record {time[0]} to {time[-1]}")

    # resampled on an even grid, because the solver's steps crowd into the edges
    values = np.interp(np.linspace(begin, end, points), time, signal)
    middle = (values.min() + values.max()) / 2
    low, high = values[values < middle], values[values > middle]
    if not len(low) or not len(high):
        raise ValueError(f"the signal does not switch between {begin} and {end}")
    return float(np.median(low)), float(np.median(high))


def transition_times(time, signal, low, high, begin, end, fractions=(0.2, 0.8)):
    """Rise and fall times in seconds between two fractions of the swing from low to high, as two
    arrays, for every edge whose two crossings lie between begin and end.

    A rise runs from the last upward crossing of the lower level to the upward crossing of the
    upper level that follows it, and a fall from the last downward crossing of the upper level to
    the downward crossing of the lower level. A glitch that crosses only one level is not an edge.
    """
    time, signal = _trace(time, signal)
    if not np.all(np.isfinite(signal)):
        raise ValueError("the signal holds a value that is not finite")
    bottom, top = fractions
    if not (high > low and 0 < bottom < top < 1):
        raise ValueError(f"levels {low} to {high} with fractions {fractions} give no swing to time")
    lower = low + bottom * (high - low)
    upper = low + top * (high - low)

    # crossings as (time, order, level, direction); order keeps a zero-time edge in sequence
    events = []
    for level, threshold in ((0, lower), (1, upper)):
        events += [(t, level, level, 1) for t in rising_edges(time, signal, threshold)]
        events += [(t, -level, level, -1) for t in rising_edges(time, -signal, -threshold)]
    events = sorted(event for event in events if begin <= event[0] <= end)

    rises, falls = [], []
    for (start, _, level0, sense0), (stop, _, level1, sense1) in zip(events, events[1:]):
        if sense0 == sense1 == 1 and (level0, level1) == (0, 1):
            rises.append(stop - start)
        elif sense0 == sense1 == -1 and (level0, level1) == (1, 0):
            falls.append(stop - start)
    return np.array(rises), np.array(falls)


def sample_words(time, clock, codes, vdd, delay):
    """Four-bit words taken at each rising clock edge plus the delay.

    codes holds the waveforms of code[0] to code[3] in that order. A word is None when
    any bit lies between 10 % and 90 % of vdd at the sampling time.
    """
    if len(codes) != 4:
        raise ValueError(f"expected four code waveforms, got {len(codes)}")
    time, clock = _trace(time, clock)
    levels = [_trace(time, code)[1] for code in codes]

    # sampling points past either end of the record are dropped, so the caller must check
    # the number of words against the number of clocks it expected
    instants = rising_edges(time, clock, vdd / 2) + delay
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]

    high = HIGH_FRACTION * vdd
    low = LOW_FRACTION * vdd
    sampled = [np.interp(instants, time, level) for level in levels]

    words = []
    for index in range(len(instants)):
        values = [trace[index] for trace in sampled]
        if all(value > high or value < low for value in values):
            words.append(tuple(int(value > high) for value in values))
        else:
            words.append(None)
    return words


def capture_windows(edges, clock_out_rises, sampling_edges, driven, decision_time=0.25e-9):
    """Setup and hold windows of the capture flip-flops, as two lists in seconds.

    edges maps each channel to the times of its data edges at the flip-flop input, and driven
    maps it to the indices of the sampling edges at which that channel was driven away from its
    trip point. Each data edge belongs to the last sampling edge at least decision_time before it.
    Only edges of driven decisions count, because a channel left at its trip point regenerates
    for as long as it likes. An edge counts once a clk_out rise lies on either side of it.
    """
    rises = np.sort(np.asarray(clock_out_rises, dtype=float))
    samples = np.sort(np.asarray(sampling_edges, dtype=float))
    setup, hold = [], []
    for channel, times in edges.items():
        for edge in np.asarray(times, dtype=float):
            index = int(np.searchsorted(samples, edge - decision_time)) - 1
            if index < 0 or index not in driven.get(channel, ()):
                continue
            before = rises[rises < edge]
            after = rises[rises > edge]
            if len(before) and len(after):
                hold.append(edge - before[-1])
                setup.append(after[0] - edge)
    if not setup:
        raise ValueError("no data edge of a driven decision lies between two clk_out edges")
    return setup, hold


def falling_edges(time, signal, threshold=0.0):
    """Times at which the signal falls through the threshold, linearly interpolated."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def step_residuals(time, signal, latch_falls, pairs, gain):
    """Residuals referred to the input, one for each (begin, reference) pair of times: the signal at
    the first latching instant after begin less its value at the first latching instant after
    reference, divided by the gain from the input to the signal."""
    time, signal = _trace(time, signal)
    if not math.isfinite(gain) or gain == 0:
        raise ValueError(f"gain {gain} can't refer a residual to the input")
    falls = np.sort(np.asarray(latch_falls, dtype=float))
    residuals = []
    for begin, reference in pairs:
        instants = []
        for moment in (begin, reference):
            later = falls[falls > moment]
            if not len(later) or later[0] > time[-1]:
                raise ValueError(f"no latching instant after {moment * 1e9:.2f} ns")
            instants.append(later[0])
        values = np.interp(instants, time, signal)
        residuals.append((values[0] - values[1]) / gain)
    return residuals


def overshoot(time, signal, begin, end, rest):
    """Largest excursion of a step response past its final value (taken at rest), against the
    direction of the step that starts at begin, as a share of the step; 0 when it never passes."""
    time, signal = _trace(time, signal)
    if not time[0] <= begin < end <= time[-1] or not time[0] <= rest <= time[-1]:
        raise ValueError(f"window {begin} to {end} and rest {rest} must lie within the record")
    initial, final = np.interp([begin, rest], time, signal)
    height = initial - final
    if height == 0:
        raise ValueError("the signal does not step")
    inside = signal[(time >= begin) & (time <= end)]
    return max(0.0, float(np.max((final - inside) / height)))


def gain_response(frequency, gain):
    """Low-frequency gain, peaking in dB above it (0 or more), the frequency of the peak, and the
    -3 dB frequency, interpolated on a log scale, of a gain magnitude against frequency; the last
    is None where the gain stays within 3 dB of its low-frequency value over the whole sweep, as
    a stage's capacitive feedthrough can hold it."""
    frequency, gain = _trace(frequency, gain)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or not gain[0] > 0:
        raise ValueError("a response needs rising positive frequencies and a positive low-frequency gain")
    peak = int(np.argmax(gain))
    peaking_db = 20 * math.log10(gain[peak] / gain[0])
    below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
    below = below[below > peak]
    if not len(below):
        return float(gain[0]), peaking_db, float(frequency[peak]), None
    index = below[0]
    target = math.log(gain[0] / math.sqrt(2))
    low, high = math.log(gain[index - 1]), math.log(gain[index])
    share = (target - low) / (high - low)
    bandwidth = math.exp(math.log(frequency[index - 1]) + share * (math.log(frequency[index]) - math.log(frequency[index - 1])))
    return float(gain[0]), peaking_db, float(frequency[peak]), bandwidth
