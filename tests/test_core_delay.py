import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core_delay  # noqa: E402
from boophase import bench  # noqa: E402
from boophase.measures import IncompleteResult  # noqa: E402

PS = 1e-12
HIGH = 1.27


def write_latch_clock(path, stop, rise, fall, skip=None):
    """A wrdata file of latchp and latchn that follow clk_p 100 ps late with linear ramps and a
    0.42 V swing a side; skip names a rising edge that never comes."""
    times, positive = [0.0], [HIGH - 0.42]
    edge = 0.5375e-9 + 100 * PS
    index = 0
    while edge + bench.PERIOD / 2 + fall < stop:
        if index != skip:
            times += [edge, edge + rise]
            positive += [HIGH - 0.42, HIGH]
        times += [edge + bench.PERIOD / 2, edge + bench.PERIOD / 2 + fall]
        positive += [positive[-1], HIGH - 0.42]
        edge += bench.PERIOD
        index += 1
    times.append(stop)
    positive.append(positive[-1])
    positive = np.array(positive)
    negative = 2 * HIGH - 0.42 - positive
    rows = [f" {t:.10e} {p:.10e} {n:.10e}" for t, p, n in zip(times, positive, negative)]
    path.write_text(" time v(xcore.latchp) v(xcore.latchn)\n" + "\n".join(rows) + "\n")
    return path


def test_every_whole_period_is_timed(tmp_path):
    stop = 35.9e-9
    path = write_latch_clock(tmp_path / "latch.dat", stop, 100 * PS, 200 * PS)
    rises, falls, levels = core_delay.latch_edges(path, stop)
    assert len(rises) == len(falls) == 16
    assert rises / PS == pytest.approx([60.0] * 16)
    assert falls / PS == pytest.approx([120.0] * 16)
    assert levels == pytest.approx((-0.42, 0.42))


def test_a_missing_edge_fails(tmp_path):
    stop = 35.9e-9
    path = write_latch_clock(tmp_path / "latch.dat", stop, 100 * PS, 200 * PS, skip=5)
    with pytest.raises(IncompleteResult):
        core_delay.latch_edges(path, stop)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core_delay.latch_edges(tmp_path / "latch.dat", 35.9e-9)
    (tmp_path / "latch.dat").write_text(" time v(xcore.latchp)\n 0 1.2\n 1e-9 1.2\n")
    with pytest.raises(ValueError):
        core_delay.latch_edges(tmp_path / "latch.dat", 35.9e-9)
