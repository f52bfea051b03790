import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model
from boophase.measures import IncompleteResult
from boophase.parameters import NAMES, check_parameters, read_parameters, write_parameters
from boophase.waveforms import sampling_delay


def typical_parameters():
    parameters = {"clock_out_delay": {0: 535e-12}}
    values = {"weight_i": [3.45, 1.85, 0.0, -1.85], "weight_q": [0.0, 1.85, 3.45, 1.85],
              "offset": [86e-6, 65e-6, 86e-6, 65e-6], "noise": [1.99e-3, 1.70e-3, 1.99e-3, 1.70e-3],
              "sampling_delay": [60e-12] * 4, "decision_delay": [208e-12, 213e-12, 208e-12, 213e-12],
              "pole": [170e-12] * 4}
    for name in NAMES:
        parameters[name] = dict(enumerate(values[name]))
    return parameters


# latch clock delay

def clock_record():
    """A clock falling through zero at 1.0 and a latch clock falling through zero at 1.25."""
    time = np.linspace(0.0, 4.0, 401)
    clock = np.interp(time, [0.0, 0.9, 1.1, 4.0], [0.4, 0.4, -0.4, -0.4])
    latchp = np.interp(time, [0.0, 1.15, 1.35, 4.0], [1.4, 1.4, 1.0, 1.0])
    latchn = np.full_like(time, 1.2)
    return time, clock, latchp, latchn


def test_sampling_delay_known_answer():
    time, clock, latchp, latchn = clock_record()
    assert sampling_delay(time, clock, latchp, latchn, 0.5, 1.0) == pytest.approx(0.25)


def test_sampling_delay_missing_crossings():
    time, clock, latchp, latchn = clock_record()
    assert sampling_delay(time, clock, latchp, latchn, 1.5, 1.0) is None
    assert sampling_delay(time, clock, np.full_like(time, 1.4), latchn, 0.5, 1.0) is None
    assert sampling_delay(time, clock, latchp, latchn, 0.5, 0.2) is None


def test_sampling_delay_needs_equal_records():
    time, clock, latchp, latchn = clock_record()
    with pytest.raises(ValueError):
        sampling_delay(time, clock, latchp[:-1], latchn, 0.5, 1.0)


# parameter file

def test_parameters_round_trip(tmp_path):
    parameters = typical_parameters()
    write_parameters(tmp_path / "parameters.txt", parameters)
    lines = (tmp_path / "parameters.txt").read_text().splitlines()
    assert len(lines) == 5 and [len(line.split()) for line in lines] == [1, 7, 7, 7, 7]
    read = read_parameters(tmp_path / "parameters.txt")
    for name in ["clock_out_delay"] + NAMES:
        assert read[name] == pytest.approx(parameters[name])


def test_parameter_missing(tmp_path):
    parameters = typical_parameters()
    del parameters["sampling_delay"][3]
    with pytest.raises(IncompleteResult, match="sampling_delay of channel 3"):
        write_parameters(tmp_path / "parameters.txt", parameters)
    del parameters["sampling_delay"]
    with pytest.raises(IncompleteResult, match="sampling_delay"):
        check_parameters(parameters)


def test_parameter_not_finite():
    parameters = typical_parameters()
    parameters["decision_delay"][1] = math.nan
    with pytest.raises(IncompleteResult, match="decision_delay of channel 1"):
        check_parameters(parameters)


def test_sampling_after_decision_refused():
    parameters = typical_parameters()
    parameters["sampling_delay"][2] = 300e-12
    with pytest.raises(IncompleteResult, match="channel 2"):
        check_parameters(parameters)


@pytest.mark.parametrize("edit", ["short", "garbled", "old format"])
def test_bad_parameter_file(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    write_parameters(path, typical_parameters())
    lines = path.read_text().splitlines()
    if edit == "short":
        lines = lines[:-1]
    elif edit == "garbled":
        values = lines[2].split()
        values[4] = "6.0e-11x"
        lines[2] = " ".join(values)
    else:
        lines = [lines[0]] + [" ".join(line.split()[:4] + line.split()[5:]) for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(IncompleteResult):
        read_parameters(path)


def model_run(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    compiled = tmp_path / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(compiled), "-s", "model_top", f'-Pmodel_top.PARAMETERS="{path}"',
               "-Pmodel_top.CLOCKS=8"]
    command += [str(source) for source in model.SOURCES + [model.TOP]]
    subprocess.run(command, check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)


def test_model_reads_both_delays(tmp_path):
    write_parameters(tmp_path / "good.txt", typical_parameters())
    result = model_run(tmp_path, (tmp_path / "good.txt").read_text())
    assert result.returncode == 0, result.stdout
    assert len([line for line in result.stdout.splitlines() if line.startswith("word ")]) == 8


def test_model_refuses_old_format(tmp_path):
    write_parameters(tmp_path / "good.txt", typical_parameters())
    lines = (tmp_path / "good.txt").read_text().splitlines()
    old = [lines[0]] + [" ".join(line.split()[:4] + line.split()[5:]) for line in lines[1:]]
    result = model_run(tmp_path, "\n".join(old) + "\n")
    assert result.returncode != 0
    assert "of 29 parameters" in result.stdout


def test_model_refuses_late_decision(tmp_path):
    parameters = typical_parameters()
    parameters["decision_delay"][0] = 1.6e-9
    write_parameters(tmp_path / "late.txt", parameters)
    result = model_run(tmp_path, (tmp_path / "late.txt").read_text())
    assert result.returncode != 0
    assert "misses its clk_out edge" in result.stdout


# search directions

def test_search_direction_near_its_weights():
    model.check_direction(1, math.cos(math.radians(80)), math.sin(math.radians(80)), 1.85, 1.85)
    model.check_direction(3, -1.0, 0.0, -1.85, 0.0)
    with pytest.raises(IncompleteResult, match="lies at 90.0 deg, 90.0 deg from its weights"):
        model.check_direction(2, 0.0, 1.0, 3.45, 0.0)
    with pytest.raises(IncompleteResult, match="lies at -179"):
        model.check_direction(0, -1.0, -0.01, 3.45, 0.0)
    with pytest.raises(IncompleteResult, match="unit vector"):
        model.check_direction(0, 0.5, 0.0, 3.45, 0.0)


def test_searches_end_at_the_resolution():
    for half_bracket in (1.6e-3, 12.8e-3):
        assert 2 * half_bracket / 2 ** model.halvings(half_bracket) == pytest.approx(model.RESOLUTION)


def test_latch_gain_of_a_tracking_comparator():
    model.check_latch_gain(0, 2.21)
    with pytest.raises(IncompleteResult, match="comparator 2 is not tracking"):
        model.check_latch_gain(2, 41195.6)
    with pytest.raises(IncompleteResult):
        model.check_latch_gain(1, math.nan)
