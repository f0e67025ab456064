"""Edge timing of waveforms that an ngspice bench writes with wrdata.

The reader expects one time column and a header of vector names, as these deck lines give:

    set wr_singlescale
    set wr_vecnames
    wrdata out.txt v(ina) v(inb) v(outa) v(outb)

Lines that start with # are skipped. Times are in seconds.
"""

from pathlib import Path

import numpy as np


class EdgeError(Exception):
    """A waveform or a set of points that can't be measured."""


def read_wrdata(path):
    """Columns of a wrdata file by name, time first."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise EdgeError(f"{path}: can't read it ({error.strerror})") from None

    names, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if names is None:
            names = words
            continue
        if len(words) != len(names):
            raise EdgeError(f"{path}:{number}: {len(words)} values where the header names {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(row)):
            raise EdgeError(f"{path}:{number}: a value is not finite")
        rows.append(row)

    if names is None or len(rows) < 2:
        raise EdgeError(f"{path}: no waveform in the file")
    data = np.array(rows)
    # ngspice repeats a time point at a breakpoint, so equal times are kept
    if np.any(np.diff(data[:, 0]) < 0):
        raise EdgeError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, values, threshold, rising=True):
    """Times at which values cross threshold, by linear interpolation between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    before, after = values[:-1], values[1:]
    if rising:
        found = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        found = np.nonzero((before > threshold) & (after <= threshold))[0]
    share = (threshold - before[found]) / (after[found] - before[found])
    return time[found] + share * (time[found + 1] - time[found])


def _column(waves, name):
    if name not in waves:
        raise EdgeError(f"no column {name}; the file has {', '.join(waves)}")
    return waves[name]


def intervals(waves, first, second, windows, threshold):
    """For each window [start, end): the first rising crossing of second less that of first."""
    time = next(iter(waves.values()))
    edges = {name: crossings(time, _column(waves, name), threshold) for name in (first, second)}
    found = []
    for start, end in windows:
        if time[-1] < end - 1e-9 * (end - start):
            raise EdgeError(f"the waveform ends at {time[-1]:.6g} s, inside the window {start:.6g} to {end:.6g} s")
        times = []
        for name in (first, second):
            inside = edges[name][(edges[name] >= start) & (edges[name] < end)]
            if not inside.size:
                raise EdgeError(f"{name} does not rise through {threshold:g} between {start:.6g} and {end:.6g} s")
            times.append(inside[0])
        found.append(times[1] - times[0])
    return np.array(found)


def fit(inputs, outputs):
    """Least-squares slope and intercept of outputs against inputs."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size != outputs.size:
        raise EdgeError(f"{inputs.size} inputs and {outputs.size} outputs")
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise EdgeError("a line needs at least two distinct inputs")
    slope, intercept = np.polyfit(inputs, outputs, 1)
    return slope, intercept


def deviation_pct(inputs, outputs):
    """Largest distance from the best-fit line, in percent of the output span."""
    slope, intercept = fit(inputs, outputs)
    outputs = np.asarray(outputs, float)
    span = np.ptp(outputs)
    if span == 0:
        raise EdgeError("the outputs have no span")
    residual = outputs - (slope * np.asarray(inputs, float) + intercept)
    return 100 * np.max(np.abs(residual)) / span


def worst(values):
    """The key and value of largest magnitude in a mapping."""
    if not values:
        raise EdgeError("nothing to choose from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]
