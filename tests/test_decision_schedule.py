import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import decision  # noqa: E402

TRIPS = {0: 0.3e-3, 1: -0.2e-3, 2: 0.1e-3, 3: -0.4e-3}


def pin_vector(step):
    i = sum(decision.projection({channel: level}, 0, TRIPS) for channel, level in step.items())
    q = sum(decision.projection({channel: level}, 2, TRIPS) for channel, level in step.items())
    return i, q


def small_steps(kind):
    steps = decision.schedule()
    for index, step in enumerate(steps):
        for channel, ((from_trip, volts), this_kind, wanted) in step.items():
            if this_kind == kind:
                (_, before), previous_kind, _ = steps[index - 1][channel]
                yield from_trip, volts, wanted, previous_kind, before


@pytest.mark.parametrize("kind, sign", [("opposite", -1), ("same", 1)])
def test_every_small_decision_follows_a_full_scale_one_of_its_kind(kind, sign):
    small = 0
    for from_trip, volts, wanted, previous_kind, before in small_steps(kind):
        small += 1
        assert from_trip and abs(volts) == pytest.approx(decision.SMALL)
        assert wanted == int(volts > 0)
        assert previous_kind == "full"
        assert before == pytest.approx(sign * math.copysign(decision.FULL_SCALE, volts))
    assert small == 64


def test_timed_steps():
    steps = decision.schedule()
    assert sum(1 for step in steps for _, kind, _ in step.values() if kind in ("rise", "fall")) == 8


def test_pins_stay_in_the_input_range():
    for step in decision.schedule():
        i, q = pin_vector(step)
        assert math.hypot(i, q) < decision.FULL_SCALE + 2e-3


def test_projection_of_orthogonal_pairs():
    step = {1: ((True, -1e-3), "small", 0), 3: ((False, 0.6), "full", None)}
    assert decision.projection(step, 1, TRIPS) == pytest.approx(TRIPS[1] - 1e-3)
    assert decision.projection(step, 3, TRIPS) == pytest.approx(0.6)
    assert decision.projection(step, 0, TRIPS) == pytest.approx((TRIPS[1] - 1e-3 - 0.6) / math.sqrt(2))
    assert decision.projection(step, 2, TRIPS) == pytest.approx((TRIPS[1] - 1e-3 + 0.6) / math.sqrt(2))


def test_pins_put_each_channel_at_its_level():
    i_text, q_text = decision.pins({1: "0.01", 3: "-0.02"})
    i, q = eval(i_text), eval(q_text)
    assert (i + q) / math.sqrt(2) == pytest.approx(0.01)
    assert (q - i) / math.sqrt(2) == pytest.approx(-0.02)


def test_same_sign_sequences_run_at_the_slow_corners_only():
    assert [kind for kind, _ in decision.kinds("ss_hot")] == ["opposite", "same"]
    assert [kind for kind, _ in decision.kinds("tt")] == ["opposite"]
    kinds_run = {kind for step in decision.schedule(decision.kinds("ff_cold")) for _, kind, _ in step.values()}
    assert "same" not in kinds_run and "opposite" in kinds_run
