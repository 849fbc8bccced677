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


# CLOCKS AND WINDOWS
def first_edge(time, signal, threshold, name):
    """First rising crossing, or a RecordError naming the signal."""
    edges = rising_edges(time, signal, threshold)
    if edges.size == 0:
        raise RecordError(f"{name} never rose")
    return float(edges[0])


def conversion_window(edges, settling, measured):
    """The clock edges of the measured window, after the settling clocks."""
    edges = np.asarray(edges, dtype=float)
    needed = settling + measured + 1
    if edges.size < needed:
        raise RecordError(f"only {edges.size} clocks in the record, {needed} needed")
    return edges[settling:settling + measured]


def clock_period(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise RecordError("a period needs at least two edges")
    return float(np.median(np.diff(edges)))


def sample_instants(edges, fraction):
    """Instants a given fraction of a clock period after each edge."""
    edges = np.asarray(edges, dtype=float)
    return edges + fraction * clock_period(edges)


def clocks_between(edges, start, end):
    """Edges after start and before end."""
    edges = np.asarray(edges, dtype=float)
    if end <= start:
        raise RecordError("the window ends before it starts")
    return int(np.sum((edges > start) & (edges < end)))


def samples_at(time, signal, instants):
    """Signal values at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise RecordError("no instants to sample at")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def phase_ends(starts, ends):
    """For each start, the first end that follows it."""
    ends = np.asarray(ends, dtype=float)
    found = []
    for start in np.asarray(starts, dtype=float):
        later = ends[ends > start]
        if later.size == 0:
            raise RecordError(f"no phase end follows the edge at {start:.4g} s")
        found.append(later[0])
    return np.array(found)


def read_codes(time, code1, code0, edges, vdd):
    """Output codes of the cycles that start at the given p1 edges.

    The register moves just after p1 rises, so each code is read half a period after its edge."""
    instants = sample_instants(edges, 0.5)
    return decode(samples_at(time, code1, instants), samples_at(time, code0, instants), vdd)


# START-UP
def final_level(values, count, spread):
    """Mean of the last count values, which must lie within spread of each other."""
    values = finite(values)
    if values.size < count:
        raise RecordError(f"only {values.size} samples, {count} needed for a final level")
    tail = values[-count:]
    if np.ptp(tail) > spread:
        raise RecordError(f"the last {count} samples still span {np.ptp(tail) * 1e3:.2f} mV")
    return float(tail.mean())


def settled_from(instants, values, final, band):
    """First instant from which every value stays within band of final."""
    instants, values = finite(instants), finite(values)
    if instants.size != values.size:
        raise RecordError("instants and values differ in length")
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return float(instants[0])
    if outside[-1] == values.size - 1:
        raise RecordError("the last sample is still outside the band")
    return float(instants[outside[-1] + 1])


# FIGURES
def error_pct_fs(mean, level):
    """Distance of a bitstream mean from the input, both in full-scale units, in % of full scale."""
    return abs(mean - level) * 100.0


def average_power(time, energy, start, finish):
    """Mean power over a window from a running integral of supply power."""
    if finish <= start:
        raise RecordError("the power window ends before it starts")
    begin, end = samples_at(time, energy, [start, finish])
    return float((end - begin) / (finish - start))


def finite(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to take a figure from")
    return values


def lowest(values):
    return float(finite(values).min())


def rms_and_peak(values):
    """Root mean square, offset included, and largest magnitude."""
    values = finite(values)
    return float(np.sqrt(np.mean(values ** 2))), float(np.abs(values).max())


def relative_error_pct(value, reference):
    if not reference > 0 or not math.isfinite(value):
        raise RecordError(f"cannot compare {value:g} with a reference of {reference:g}")
    return abs(value - reference) / reference * 100.0


def worst(values):
    """Value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


# TRIM
def largest_local_step(trips, codes):
    """Largest trip-point change between neighbouring trim codes, over the pairs (code, code + 1) given."""
    steps = []
    for code in codes:
        if code not in trips or code + 1 not in trips:
            raise RecordError(f"trip points at codes {code} and {code + 1} are both needed")
        steps.append(abs(trips[code + 1] - trips[code]))
    if not steps:
        raise RecordError("no code pairs to take a step from")
    return max(steps)


def trim_range(trips, centre=16, ends=(0, 31)):
    """Smaller reach of the trim from its centre code to either end."""
    for code in (centre,) + tuple(ends):
        if code not in trips:
            raise RecordError(f"trip point at code {code} is missing")
    return min(abs(trips[end] - trips[centre]) for end in ends)


def read_trips(path):
    """Trip points written by the calibration decks, one 'comparator code volts' a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: trip record is missing")
    trips = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in ("high", "low"):
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}")
        try:
            code = int(words[1])
            volts = float(words[2])
        except ValueError:
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}") from None
        if not 0 <= code <= 31 or not math.isfinite(volts):
            raise RecordError(f"{path}: line {number} is out of range: {line[:60]!r}")
        trips.setdefault(words[0], {})[code] = volts
    if set(trips) != {"high", "low"}:
        raise RecordError(f"{path}: trip points of both comparators are needed")
    return trips
