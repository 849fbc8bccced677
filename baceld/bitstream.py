import math
from pathlib import Path

import numpy as np

FULL_SCALE = 0.5    # V, differential peak reference


class RecordError(ValueError):
    pass


def read_record(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: record is empty")

    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise RecordError(f"{path}: record has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}")
        rows.append(row)
    if len(rows) < 2:
        raise RecordError(f"{path}: record holds fewer than two samples")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: table[:, names.index(name)] for name in columns}


def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def triangular_weights(count):
    index = np.arange(count)
    return np.minimum(index + 1, count - index).astype(float)


def triangular_mean(values):
    """Mean weighted by a triangle over the record, which cancels the shaped error of a second-order loop."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise RecordError("a weighted mean needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise RecordError("samples hold a value that is not a number")
    weights = triangular_weights(values.size)
    return float(np.sum(weights * values) / np.sum(weights))


def decode(code1, code0, vdd):
    """Output code levels to the feedback value: 01 is +1, 00 is 0, 11 is -1."""
    high = np.asarray(code1) > vdd / 2
    low = np.asarray(code0) > vdd / 2
    if np.any(high & ~low):
        raise RecordError("output code 10 is not a feedback level")
    return np.where(high, -1, np.where(low, 1, 0))


def changes_inside(time, signal, threshold, starts, ends):
    """Count crossings of threshold, either way, that fall inside any window [start, end]."""
    crossings = np.concatenate([rising_edges(time, signal, threshold), falling_edges(time, signal, threshold)])
    count = 0
    for start, end in zip(starts, ends):
        count += int(np.sum((crossings >= start) & (crossings <= end)))
    return count


def undecided(levels, vdd):
    """Samples that lie between 10% and 90% of the supply."""
    levels = np.asarray(levels)
    return int(np.sum((levels > 0.1 * vdd) & (levels < 0.9 * vdd)))


def undecided_at(time, signals, edges, vdd):
    """Undecided samples of every signal, each read at every edge."""
    return sum(undecided(np.interp(edges, time, signal), vdd) for signal in signals)
