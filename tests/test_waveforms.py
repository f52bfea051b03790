import math
from pathlib import Path

import numpy as np
import pytest

from boophase.waveforms import (WrdataError, falling_edges, gain_response, overshoot, read_wrdata, rising_edges, sample_words,
                                step_residuals)

CASES = Path(__file__).parent / "cases"
CODES = ["v(code0)", "v(code1)", "v(code2)", "v(code3)"]
NAMES = ["v(clk)"] + CODES
VDD = 1.8
NS = 1e-9


@pytest.fixture
def record():
    return read_wrdata(CASES / "wrdata_codes.txt", NAMES)


def sample(record, delay):
    return sample_words(record["time"], record["v(clk)"], [record[name] for name in CODES], VDD, delay)


# reading wrdata files

def test_read_record(record):
    assert set(record) == {"time", *NAMES}
    assert all(len(values) == 1201 for values in record.values())
    assert record["time"][0] == 0.0
    assert record["time"][-1] == pytest.approx(12 * NS)
    assert record["v(clk)"].max() == pytest.approx(VDD)
    assert record["v(code3)"][0] == 0.0
    assert record["v(code2)"][0] == pytest.approx(VDD)


def test_read_subset_of_columns():
    record = read_wrdata(CASES / "wrdata_codes.txt", ["v(code1)"])
    assert set(record) == {"time", "v(code1)"}


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="wrdata_absent.txt"):
        read_wrdata(CASES / "wrdata_absent.txt", NAMES)


def test_missing_name():
    with pytest.raises(WrdataError, match=r"v\(code4\)"):
        read_wrdata(CASES / "wrdata_codes.txt", ["v(code4)"])


def test_missing_column():
    path = CASES / "wrdata_missing_column.txt"
    with pytest.raises(WrdataError, match=r"v\(code2\)"):
        read_wrdata(path, NAMES)
    record = read_wrdata(path, ["v(clk)", "v(code3)"])
    assert record["v(code3)"][0] == 0.0


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_truncated.txt", "3 fields"),
        ("wrdata_garbled.txt", "not a number"),
        ("wrdata_one_row.txt", "at least two"),
        ("wrdata_repeated_time.txt", "does not increase"),
        ("wrdata_no_header.txt", "header"),
    ],
)
def test_damaged_file_fails(name, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(CASES / name, NAMES)


def test_format_error_is_value_error():
    assert issubclass(WrdataError, ValueError)


# edges

def test_clock_edges(record):
    edges = rising_edges(record["time"], record["v(clk)"], VDD / 2)
    assert edges / NS == pytest.approx([0.5, 2.5, 4.5, 6.5, 8.5, 10.5])


def test_edges_follow_threshold(record):
    # 100 ps ramps, so a quarter of vdd is crossed 25 ps before the midpoint
    edges = rising_edges(record["time"], record["v(clk)"], VDD / 4)
    assert edges / NS == pytest.approx([0.475, 2.475, 4.475, 6.475, 8.475, 10.475])


def test_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert rising_edges(time, signal, 0.5) == pytest.approx([0.25, 3.5])
    assert rising_edges(time, signal, 1.5) == pytest.approx([0.75])


def test_falling_signal_has_no_rising_edge():
    time = np.linspace(0.0, 1.0, 11)
    assert len(rising_edges(time, 1.0 - time, 0.5)) == 0


def test_edges_need_matching_lengths():
    with pytest.raises(ValueError):
        rising_edges(np.arange(4.0), np.arange(5.0), 0.5)


# sampled words

def test_words_after_rising_edges(record):
    assert sample(record, 0.2 * NS) == [
        (1, 1, 1, 0),
        (1, 1, 1, 1),
        (0, 1, 1, 1),
        None,
        (0, 0, 1, 1),
        None,
    ]


def test_words_follow_delay(record):
    # a delay past the falling edge reads the next clock's levels
    assert sample(record, 1.2 * NS) == [
        (1, 1, 1, 1),
        (0, 1, 1, 1),
        None,
        (0, 0, 1, 1),
        None,
        None,
    ]


def test_sample_past_record_is_dropped(record):
    assert len(sample(record, 1.6 * NS)) == 5


def step_record(level_fraction, vdd):
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 4.0])
    clock = np.array([0.0, 0.0, vdd, vdd, 0.0, 0.0])
    code = np.array([0.0, 0.0, 0.0, 0.0, level_fraction * vdd, level_fraction * vdd])
    high = np.full_like(time, vdd)
    return time, clock, [code, high, high, high]


@pytest.mark.parametrize(
    "fraction, word",
    [
        (0.95, (1, 1, 1, 1)),
        (0.85, None),
        (0.5, None),
        (0.15, None),
        (0.05, (0, 1, 1, 1)),
    ],
)
@pytest.mark.parametrize("vdd", [1.8, 3.3])
def test_level_decisions(fraction, word, vdd):
    time, clock, codes = step_record(fraction, vdd)
    assert sample_words(time, clock, codes, vdd, 2.5) == [word]


def test_sampling_starts_at_half_vdd():
    # slow clock edge crossing vdd/2 at 1.5, code switching at 3.0
    time = np.array([0.0, 1.0, 2.0, 3.0, 3.01, 4.0])
    clock = np.array([0.0, 0.0, VDD, VDD, VDD, VDD])
    code = np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD])
    high = np.full_like(time, VDD)
    codes = [code, high, high, high]
    assert sample_words(time, clock, codes, VDD, 1.45) == [(0, 1, 1, 1)]
    assert sample_words(time, clock, codes, VDD, 1.55) == [(1, 1, 1, 1)]


def test_negative_delay_reads_before_edge():
    time, clock, codes = step_record(0.95, VDD)
    assert sample_words(time, clock, codes, VDD, 2.5) == [(1, 1, 1, 1)]
    assert sample_words(time, clock, codes, VDD, 1.5) == [(0, 1, 1, 1)]
    codes[0] = codes[0][::-1].copy()
    assert sample_words(time, clock, codes, VDD, -0.5) == [(1, 1, 1, 1)]


def test_four_code_waveforms_needed(record):
    with pytest.raises(ValueError):
        sample_words(record["time"], record["v(clk)"], [record[name] for name in CODES[:3]], VDD, 0.0)


def test_decision_delay_finds_the_first_crossing_in_its_direction():
    from boophase.waveforms import decision_delay

    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    positive = [0.0, 0.0, 1.0, 1.0, 0.0]
    negative = [0.5, 0.5, 0.5, 0.5, 0.5]
    assert decision_delay(time, positive, negative, True, 0.5, 2.0) == pytest.approx(1.0)
    assert decision_delay(time, positive, negative, False, 0.5, 4.0) == pytest.approx(3.0)
    assert decision_delay(time, positive, negative, False, 0.5, 2.0) is None


# capture windows

def test_capture_windows_of_driven_decisions():
    from boophase.waveforms import capture_windows

    samples = [1.0, 3.0, 5.0]
    rises = [0.0, 2.0, 4.0, 6.0]
    edges = {0: [1.5, 3.9], 1: [5.5]}
    setup, hold = capture_windows(edges, rises, samples, {0: {0, 1}, 1: {2}}, decision_time=0.25)
    assert setup == pytest.approx([0.5, 0.1, 0.5])
    assert hold == pytest.approx([1.5, 1.9, 1.5])


def test_capture_windows_leave_out_undriven_channels():
    from boophase.waveforms import capture_windows

    samples = [1.0, 3.0]
    rises = [0.0, 2.0, 4.0]
    # channel 1 sits at its trip point at the second sampling edge and decides late
    edges = {0: [1.5], 1: [3.95]}
    setup, _ = capture_windows(edges, rises, samples, {0: {0}, 1: {0}}, decision_time=0.25)
    assert setup == pytest.approx([0.5])
    setup, _ = capture_windows(edges, rises, samples, {0: {0}, 1: {1}}, decision_time=0.25)
    assert min(setup) == pytest.approx(0.05)


def test_capture_windows_belong_to_the_sampling_edge_before_the_decision_time():
    from boophase.waveforms import capture_windows

    # an edge 0.1 after the second sampling edge came from the first one
    setup, _ = capture_windows({0: [3.1]}, [0.0, 2.0, 4.0], [1.0, 3.0], {0: {0}}, decision_time=0.25)
    assert setup == pytest.approx([0.9])
    with pytest.raises(ValueError):
        capture_windows({0: [3.1]}, [0.0, 2.0, 4.0], [1.0, 3.0], {0: {1}}, decision_time=0.25)


def test_capture_windows_need_an_edge():
    from boophase.waveforms import capture_windows

    with pytest.raises(ValueError):
        capture_windows({0: []}, [0.0, 2.0], [1.0], {0: {0}})
    # an edge with no clk_out rise after it is not a window
    with pytest.raises(ValueError):
        capture_windows({0: [2.5]}, [0.0, 2.0], [1.0], {0: {0}})


# front-end settling

STEP_TIME = np.linspace(0, 10 * NS, 10001)


def settling(tau, height=0.6, start=1 * NS):
    """A step from height to zero at start, decaying with time constant tau."""
    return np.where(STEP_TIME < start, height, height * np.exp(-(STEP_TIME - start) / tau))


def test_falling_edges_at_a_threshold():
    signal = np.where(STEP_TIME < 2 * NS, 1.0, 0.0) + np.where(STEP_TIME < 5 * NS, 0.0, 1.0)
    assert falling_edges(STEP_TIME, signal, 0.5) == pytest.approx([2 * NS], abs=1e-3 * NS)
    assert rising_edges(STEP_TIME, signal, 0.5) == pytest.approx([5 * NS], abs=1e-3 * NS)


def test_residual_of_an_exponential_step():
    latch = np.array([0.5, 2.5, 4.5, 6.5, 8.5]) * NS
    gain = 2.0
    residuals = step_residuals(STEP_TIME, settling(0.5 * NS), latch, [(1 * NS, 6 * NS)], gain)
    assert residuals == pytest.approx([0.6 * math.exp(-1.5 / 0.5) / gain], rel=1e-3)
    # the sign follows the step and the reference is taken away
    shifted = -settling(0.5 * NS) + 0.01
    assert step_residuals(STEP_TIME, shifted, latch, [(1 * NS, 6 * NS)], gain)[0] == pytest.approx(-residuals[0], rel=1e-3)


def test_residual_needs_a_latching_instant_and_a_gain():
    with pytest.raises(ValueError, match="latching instant"):
        step_residuals(STEP_TIME, settling(0.5 * NS), np.array([0.5, 2.5]) * NS, [(1 * NS, 6 * NS)], 2.0)
    with pytest.raises(ValueError, match="gain"):
        step_residuals(STEP_TIME, settling(0.5 * NS), np.array([2.5, 8.5]) * NS, [(1 * NS, 6 * NS)], 0.0)


def test_overshoot_of_a_ringing_step():
    start = 1 * NS
    ringing = np.where(STEP_TIME < start, 1.0,
                       np.exp(-(STEP_TIME - start) / NS) * np.cos(2 * math.pi * (STEP_TIME - start) / (2 * NS)))
    # the first trough lies where tan(pi t / 1 ns) = -1 / pi, just ahead of half a period
    trough = 1 - math.atan(1 / math.pi) / math.pi
    expected = -math.exp(-trough) * math.cos(math.pi * trough)
    assert expected == pytest.approx(0.387, abs=1e-3)
    assert overshoot(STEP_TIME, ringing, start, 3 * NS, 9.9 * NS) == pytest.approx(expected, rel=1e-3)
    assert overshoot(STEP_TIME, -ringing, start, 3 * NS, 9.9 * NS) == pytest.approx(expected, rel=1e-3)
    assert overshoot(STEP_TIME, settling(0.5 * NS), start, 3 * NS, 9.9 * NS) == 0.0


def test_overshoot_needs_a_step_inside_the_record():
    with pytest.raises(ValueError, match="does not step"):
        overshoot(STEP_TIME, np.zeros_like(STEP_TIME), 1 * NS, 3 * NS, 9 * NS)
    with pytest.raises(ValueError, match="within the record"):
        overshoot(STEP_TIME, settling(0.5 * NS), 1 * NS, 3 * NS, 11 * NS)


FREQUENCY = np.logspace(7, 10, 301)


def test_response_of_one_pole():
    gain = 0.8 / np.sqrt(1 + (FREQUENCY / 1e9) ** 2)
    dc, peaking, _, bandwidth = gain_response(FREQUENCY, gain)
    assert dc == pytest.approx(0.8, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-3)
    assert bandwidth == pytest.approx(1e9, rel=1e-2)


def test_response_with_a_zero_below_its_pole():
    # zero at 300 MHz, poles at 1 and 3 GHz: the gain rises before it falls
    frequency = np.logspace(7, 11, 401)
    ratio = 1j * frequency
    gain = np.abs(0.8 * (1 + ratio / 3e8) / ((1 + ratio / 1e9) * (1 + ratio / 3e9)))
    dc, peaking, peak, bandwidth = gain_response(frequency, gain)
    assert peaking == pytest.approx(20 * math.log10(gain.max() / gain[0]), rel=1e-6)
    assert peaking > 5
    assert 3e8 < peak < 3e9
    assert bandwidth > peak


def test_response_that_never_falls_has_no_bandwidth():
    # a pole at 1 GHz with a feedthrough that holds the gain at 0.8 of its low-frequency value
    gain = np.abs(0.5 * (0.8 + 0.2 / (1 + 1j * FREQUENCY / 1e9)))
    dc, peaking, _, bandwidth = gain_response(FREQUENCY, gain)
    assert dc == pytest.approx(0.5, rel=1e-3)
    assert peaking == pytest.approx(0.0, abs=1e-3)
    assert bandwidth is None


def test_response_needs_rising_frequencies():
    with pytest.raises(ValueError, match="rising"):
        gain_response(FREQUENCY[::-1], np.ones_like(FREQUENCY))


# rise and fall times

PS = 1e-12


def trapezoid(rise, fall, periods=4, period=2000 * PS, low=-0.4, high=0.4):
    """A clock that ramps linearly from low to high in rise and back in fall, starting low."""
    times, values = [0.0], [low]
    for index in range(periods):
        start = index * period + 500 * PS
        times += [start, start + rise, start + period / 2, start + period / 2 + fall]
        values += [low, high, high, low]
    times.append(periods * period)
    values.append(low)
    return np.array(times), np.array(values)


def test_linear_edges_give_sixty_percent_of_each_ramp():
    from boophase.waveforms import transition_times

    time, signal = trapezoid(100 * PS, 250 * PS)
    rises, falls = transition_times(time, signal, -0.4, 0.4, 0.0, time[-1])
    assert rises / PS == pytest.approx([60.0] * 4)
    assert falls / PS == pytest.approx([150.0] * 4)


def test_other_fractions_of_the_swing():
    from boophase.waveforms import transition_times

    time, signal = trapezoid(100 * PS, 250 * PS)
    rises, falls = transition_times(time, signal, -0.4, 0.4, 0.0, time[-1], fractions=(0.1, 0.9))
    assert rises / PS == pytest.approx([80.0] * 4)
    assert falls / PS == pytest.approx([200.0] * 4)


def test_single_pole_edges_take_tau_ln4():
    from boophase.waveforms import swing_levels, transition_times

    # a 0.42 V square wave through 60 ps, edges at 1 and 2 ns, sampled every 0.5 ps
    tau = 60 * PS
    time = np.arange(0.0, 3000 * PS, 0.5 * PS)
    after_rise = np.clip(time - 1000 * PS, 0.0, None)
    after_fall = np.clip(time - 2000 * PS, 0.0, None)
    signal = 0.1 + 0.42 * ((1 - np.exp(-after_rise / tau)) - (1 - np.exp(-after_fall / tau)))
    low, high = swing_levels(time, signal, 500 * PS, 2500 * PS)
    assert (low, high) == pytest.approx((0.1, 0.52), abs=1e-3)
    rises, falls = transition_times(time, signal, low, high, 0.0, time[-1])
    assert rises / PS == pytest.approx([tau * math.log(4) / PS], rel=2e-3)
    assert falls / PS == pytest.approx([tau * math.log(4) / PS], rel=2e-3)


def test_levels_are_the_plateaus_not_the_overshoot():
    from boophase.waveforms import swing_levels

    time = np.array([0.0, 1.0, 1.1, 1.2, 2.0, 2.1, 2.2, 3.0]) * 1e-9
    signal = np.array([-0.3, -0.3, 0.5, 0.3, 0.3, -0.5, -0.3, -0.3])
    assert swing_levels(time, signal, 0.0, 3e-9) == pytest.approx((-0.3, 0.3), abs=1e-3)


def test_ringing_and_glitches_are_not_edges():
    from boophase.waveforms import transition_times

    # ringing through the lower level before the rise, a dip through only the upper level after it
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 2.0, 2.1, 2.2, 3.0])
    signal = np.array([0.0, 0.0, 0.3, 0.1, 0.3, 1.0, 1.0, 0.6, 1.0, 1.0])
    rises, falls = transition_times(time, signal, 0.0, 1.0, 0.0, 3.0)
    # the rise starts at the last upward crossing of 0.2 (1.25) and ends at 0.8 (1.3714)
    assert rises == pytest.approx([1.3 + 0.1 * 0.5 / 0.7 - 1.25])
    assert len(falls) == 0


def test_edges_outside_the_window_are_left_out():
    from boophase.waveforms import transition_times

    time, signal = trapezoid(100 * PS, 250 * PS)
    # the window opens after the first rise has passed its lower level and closes within the third
    rises, falls = transition_times(time, signal, -0.4, 0.4, 530 * PS, 4550 * PS)
    assert len(rises) == 1 and len(falls) == 2


def test_edges_need_a_valid_record():
    from boophase.waveforms import swing_levels, transition_times

    time, signal = trapezoid(100 * PS, 250 * PS)
    broken = signal.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError):
        transition_times(time, broken, -0.4, 0.4, 0.0, time[-1])
    with pytest.raises(ValueError):
        swing_levels(time, broken, 0.0, time[-1])
    with pytest.raises(ValueError):
        transition_times(time[:-1], signal, -0.4, 0.4, 0.0, time[-1])
    with pytest.raises(ValueError):
        transition_times(time, signal, 0.4, -0.4, 0.0, time[-1])
    with pytest.raises(ValueError):
        swing_levels(time, np.full_like(time, 0.2), 0.0, time[-1])
    with pytest.raises(ValueError):
        swing_levels(time, signal, 0.0, 2 * time[-1])
