import math
from pathlib import Path

import numpy as np
from scipy import signal

from baceld.measure import RecordError

POINTS = 16384
OSR = 64
DC_BINS = 2         # bins 0 and 1 hold the Hann lobe of any offset
LEAKAGE_OVER_FLOOR = 100.0      # 20 dB
LEAKAGE_OVER_SIGNAL = 1e-8      # -80 dBc
FLOOR_SPAN = 16     # bins either side of the tone


# STIMULUS
def coherent_bin(points, rate, frequency):
    """Odd bin nearest the frequency, so the tone is coprime with a power-of-two record."""
    index = max(2 * math.floor(frequency * points / rate / 2) + 1, 3)
    if index >= points // 2:
        raise ValueError(f"{frequency:g} Hz does not lie below Nyquist in {points} points at {rate:g} Hz")
    return index


def tone(points, tone_bin, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points + phase)


# RECORDS
def read_record(path, points=POINTS):
    """Output codes (-1, 0, +1) written one a line, with blank lines and # comments skipped."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: record is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {number} is garbled: {line[:60]!r}")
        if value not in (-1.0, 0.0, 1.0):
            raise RecordError(f"{path}: line {number} holds {text[:20]}, which is no output code")
        values.append(value)
    if not values:
        raise RecordError(f"{path}: record is empty")
    if len(values) != points:
        raise RecordError(f"{path}: record holds {len(values)} values, {points} needed")
    return np.array(values)


def held_run(record, value):
    """Length and start of the longest run of samples equal to value."""
    held = np.concatenate(([0], (record == value).astype(np.int8), [0]))
    steps = np.diff(held)
    starts = np.nonzero(steps == 1)[0]
    ends = np.nonzero(steps == -1)[0]
    if starts.size == 0:
        return 0, 0
    longest = int(np.argmax(ends - starts))
    return int(ends[longest] - starts[longest]), int(starts[longest])


def as_record(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise RecordError("a record must be one row of at least 64 samples")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a value that is not a number")
    return record


def band_edge(points, tone_bin, osr):
    """Last in-band bin, once the tone's three bins are known to lie between the DC lobe and it."""
    edge = points // (2 * osr)
    if tone_bin != int(tone_bin) or tone_bin - 1 < DC_BINS or tone_bin + 1 > edge:
        raise RecordError(f"tone bin {tone_bin} is not a whole bin from {DC_BINS + 1} to {edge - 1}")
    return edge


def check_record(record, tone_bin, longest_run=32, osr=OSR):
    """Raise a RecordError if the record is clipped or its tone is off-bin.

    The tone is off-bin when the largest in-band bin is not tone_bin, or when the bins at tone_bin +-2
    and +-3 stand more than 20 dB above the local noise floor and above -80 dBc. A coherent tone puts
    no power there through a Hann window, while a quarter-bin offset leaks about -30 dBc into them.
    The -80 dBc term is there because the floor of a quiet modulator is uneven (idle tones stand up to
    12 dB over the local median at -110 dBc), and that must not read as leakage."""
    record = as_record(record)
    edge = band_edge(record.size, tone_bin, osr)
    tone_bin = int(tone_bin)

    # CLIPPING
    for value in (record.max(), record.min()):
        run, start = held_run(record, value)
        if run > longest_run:
            raise RecordError(f"record is held at {value:g} for {run} samples from sample {start}, "
                              f"so the modulator is clipped or overloaded")

    # TONE ON ITS BIN
    power = power_spectrum(record)
    in_band = np.arange(DC_BINS, edge + 1)
    peak = int(in_band[np.argmax(power[in_band])])
    if peak != tone_bin:
        raise RecordError(f"largest in-band bin is {peak}, not the tone bin {tone_bin}")

    distance = np.abs(in_band - tone_bin)
    leakage_bins = in_band[(distance == 2) | (distance == 3)]
    floor_bins = in_band[(distance > 3) & (distance <= FLOOR_SPAN)]
    if leakage_bins.size == 0 or floor_bins.size < 8:
        raise RecordError(f"band of {edge} bins is too narrow to check the tone at bin {tone_bin}")
    leakage = power[leakage_bins].mean()
    floor = np.median(power[floor_bins])
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    if leakage > LEAKAGE_OVER_FLOOR * floor and leakage > LEAKAGE_OVER_SIGNAL * signal:
        raise RecordError(f"tone is off-bin: {10 * math.log10(leakage / floor):.1f} dB of leakage over the "
                          f"noise floor beside bin {tone_bin}")


# SPECTRUM
def power_spectrum(record):
    """One-sided power per bin, in units of a full-scale sine's power, so bins sum to the power they hold.

    A coherent full-scale sine sums to 1 (0 dBFS) over its three bins, and its peak bin alone reads
    -1.76 dBFS, which is the 1.5-bin noise bandwidth of the Hann window."""
    record = as_record(record)
    points = record.size

    # The periodic Hann window is used, not the symmetric one, which would spread a coherent tone
    # past its three bins.
    window = signal.windows.hann(points, sym=False)
    spectrum = np.abs(np.fft.rfft(window * record)) ** 2 / (points * np.sum(window ** 2))
    spectrum[1:(points + 1) // 2] *= 2
    return spectrum / 0.5


def sndr_db(record, tone_bin, osr, points=POINTS):
    record = as_record(record)
    if record.size != points:
        raise RecordError(f"record holds {record.size} samples, {points} needed")
    check_record(record, tone_bin, osr=osr)
    tone_bin = int(tone_bin)
    power = power_spectrum(record)
    edge = band_edge(record.size, tone_bin, osr)

    signal = power[tone_bin - 1:tone_bin + 2].sum()
    noise = power[DC_BINS:edge + 1].sum() - signal
    if noise <= 0:
        raise RecordError("record holds no noise in the band")
    return 10 * math.log10(signal / noise)

