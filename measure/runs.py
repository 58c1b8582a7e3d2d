import os
import re

from .waveform import WaveformError, crossings, mean_frequency, read_wrdata


def run_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def log_value(name):
    """A figure the deck printed as 'name = number' in its run.log."""
    with open(run_path("run.log")) as handle:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", handle.read(), re.M)
    if not found:
        raise WaveformError(f"run.log has no {name}")
    return float(found[-1])


def clock_edges(name, level, t_end=None, signals=1, column=0):
    time, values = read_wrdata(run_path(name), signals, t_end)
    return crossings(time, values[column], level)


def locked_frequency(edges, cycles=32, tolerance=1e-3):
    """Mean frequency of the last cycles, refused unless the cycles before agree."""
    if len(edges) < 2 * cycles + 1:
        raise WaveformError(f"{len(edges) - 1} cycles, need {2 * cycles} to show lock")
    last = mean_frequency(edges, cycles)
    before = cycles / (edges[-1 - cycles] - edges[-1 - 2 * cycles])
    if abs(before / last - 1) > tolerance:
        raise WaveformError(f"not locked: {before:.6g} Hz then {last:.6g} Hz")
    return last


def emit(name, value):
    print(f"{name} = {value:.6g}")
