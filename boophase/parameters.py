import math
from pathlib import Path

from boophase.measures import IncompleteResult

CHANNELS = 4
# per channel, in the order of a line of the parameter file that model/boophase_model.sv reads
NAMES = ["weight_i", "weight_q", "offset", "noise", "sampling_delay", "decision_delay", "pole"]


def check_parameters(parameters):
    """Raise IncompleteResult unless the clk_out delay and every channel's parameters are present and finite."""
    wanted = {"clock_out_delay": [0]} | {name: list(range(CHANNELS)) for name in NAMES}
    for name, channels in wanted.items():
        values = parameters.get(name, {})
        for channel in channels:
            value = values.get(channel)
            if value is None:
                raise IncompleteResult(f"model parameter {name} of channel {channel} is missing")
            if not math.isfinite(value):
                raise IncompleteResult(f"model parameter {name} of channel {channel} is {value}")
    for channel in range(CHANNELS):
        sampling = parameters["sampling_delay"][channel]
        decision = parameters["decision_delay"][channel]
        if not 0 <= sampling < decision:
            raise IncompleteResult(f"channel {channel} samples {sampling:.4g} s after the clock edge "
                                   f"but decides {decision:.4g} s after it")


def write_parameters(path, parameters):
    check_parameters(parameters)
    lines = [f"{parameters['clock_out_delay'][0]:.9g}"]
    lines += [" ".join(f"{parameters[name][channel]:.9g}" for name in NAMES) for channel in range(CHANNELS)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameters of a file written by write_parameters; raise IncompleteResult on a short or garbled file."""
    lines = Path(path).read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != 1 + CHANNELS:
        raise IncompleteResult(f"{path} holds {len(lines)} lines, the model reads {1 + CHANNELS}")
    rows = [line.split() for line in lines]
    widths = [1] + [len(NAMES)] * CHANNELS
    if [len(row) for row in rows] != widths:
        raise IncompleteResult(f"{path} holds {[len(row) for row in rows]} values a line, the model reads {widths}")
    try:
        numbers = [[float(value) for value in row] for row in rows]
    except ValueError as error:
        raise IncompleteResult(f"{path}: {error}") from None
    parameters = {"clock_out_delay": {0: numbers[0][0]}}
    for index, name in enumerate(NAMES):
        parameters[name] = {channel: numbers[1 + channel][index] for channel in range(CHANNELS)}
    check_parameters(parameters)
    return parameters
