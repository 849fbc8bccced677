import math

import numpy as np
import pytest

from baceld import spectrum
from baceld.measure import RecordError

POINTS = 16384
RATE = 32e6
OSR = 64
BIN = spectrum.coherent_bin(POINTS, RATE, 60e3)
SIGMA = 2.83e-3     # about 60 dB at 0.5 FS


def expected_sndr(amplitude, sigma, osr=OSR):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 / osr))


def noisy_tone(amplitude, sigma, points=POINTS, tone_bin=BIN, seed=1):
    noise = np.random.default_rng(seed).normal(0.0, sigma, points)
    return spectrum.tone(points, tone_bin, amplitude) + noise


def linear_sqnr(amplitude, osr, order=2, levels=3):
    """SQNR of an ideal modulator from the linear model, with full scale at +-1."""
    step = 2 / (levels - 1)
    noise = step ** 2 / 12 * math.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def three_level_codes(amplitude, points=POINTS):
    """Ideal second-order loop, NTF (1 - z^-1)^2, in error-feedback form."""
    stimulus = spectrum.tone(points, BIN, amplitude)
    codes = np.empty(points)
    last = before = 0.0
    for index, value in enumerate(stimulus):
        wanted = value - 2 * last + before
        codes[index] = min(1.0, max(-1.0, round(wanted)))
        before, last = last, codes[index] - wanted
    return codes


def write_values(path, values, head="", tail=""):
    path.write_text(head + "".join(f"{float(value)!r}\n" for value in values) + tail)


# STIMULUS
def test_coherent_bin_is_the_nearest_odd_bin():
    assert BIN == 31                                           # 30.72
    assert spectrum.coherent_bin(POINTS, RATE, 62.5e3) == 33   # 32.0
    assert spectrum.coherent_bin(POINTS, RATE, 58.0e3) == 29   # 29.70
    assert spectrum.coherent_bin(POINTS, RATE, 1e3) == 3


# SPECTRUM
def test_full_scale_tone_sums_to_0_dbfs():
    power = spectrum.power_spectrum(spectrum.tone(POINTS, BIN, 1.0, phase=0.7))
    assert power[BIN - 1:BIN + 2].sum() == pytest.approx(1.0)
    assert power[BIN] == pytest.approx(2 / 3)
    assert power.sum() == pytest.approx(1.0)


def test_white_noise_sums_to_its_power():
    power = spectrum.power_spectrum(np.random.default_rng(2).normal(0.0, 0.1, POINTS))
    assert power.sum() == pytest.approx(0.01 / 0.5, rel=0.05)


# SNDR
def test_tone_in_white_noise_gives_the_expected_sndr():
    # 2**18 points hold 2048 in-band bins, which keeps the spread of the noise estimate near 0.13 dB.
    points = 2 ** 18
    tone_bin = spectrum.coherent_bin(points, RATE, 60e3)
    record = noisy_tone(0.5, SIGMA, points, tone_bin)
    assert spectrum.sndr_db(record, tone_bin, OSR, points) == pytest.approx(expected_sndr(0.5, SIGMA), abs=0.5)


def test_doubling_the_amplitude_adds_6_db():
    step = spectrum.sndr_db(noisy_tone(0.5, SIGMA), BIN, OSR) - spectrum.sndr_db(noisy_tone(0.25, SIGMA), BIN, OSR)
    assert step == pytest.approx(6.0, abs=0.5)


def test_doubling_the_noise_takes_6_db():
    step = spectrum.sndr_db(noisy_tone(0.5, 2 * SIGMA), BIN, OSR) - spectrum.sndr_db(noisy_tone(0.5, SIGMA), BIN, OSR)
    assert step == pytest.approx(-6.0, abs=0.5)


def test_out_of_band_tone_is_not_counted():
    # Both tones sit half a bin off (313 kHz and 3 MHz), so only the window's sidelobes keep them
    # out of the band. Through a rectangular window the 313 kHz tone alone takes 37 dB off.
    record = noisy_tone(0.5, SIGMA)
    loud = record + spectrum.tone(POINTS, 160.5, 0.5) + spectrum.tone(POINTS, 1536.5, 0.5)
    assert spectrum.sndr_db(loud, BIN, OSR) == pytest.approx(spectrum.sndr_db(record, BIN, OSR), abs=0.1)


def test_in_band_harmonic_is_counted():
    record = noisy_tone(0.5, 1e-6) + spectrum.tone(POINTS, 3 * BIN, 0.5e-3)
    assert spectrum.sndr_db(record, BIN, OSR) == pytest.approx(60.0, abs=0.5)


def test_three_level_codes_read_near_the_ideal_limit():
    codes = three_level_codes(0.5)
    assert set(np.unique(codes)) == {-1.0, 0.0, 1.0}
    limit = linear_sqnr(0.5, OSR)
    assert limit == pytest.approx(79.2, abs=0.05)
    assert limit - 6.0 < spectrum.sndr_db(codes, BIN, OSR) < limit + 1.0


# BAD RECORDS
def test_off_bin_tone_fails():
    record = spectrum.tone(POINTS, BIN + 0.25, 0.5) + np.random.default_rng(1).normal(0.0, SIGMA, POINTS)
    with pytest.raises(RecordError, match="off-bin"):
        spectrum.sndr_db(record, BIN, OSR)


def test_clipped_tone_fails():
    record = np.clip(noisy_tone(1.5, SIGMA), -1.0, 1.0)
    with pytest.raises(RecordError, match="held at 1"):
        spectrum.check_record(record, BIN)


def test_held_code_fails():
    codes = three_level_codes(0.5)
    spectrum.check_record(codes, BIN)
    codes[5000:5100] = 1.0
    with pytest.raises(RecordError, match="held at 1 for 100 samples"):
        spectrum.sndr_db(codes, BIN, OSR)


@pytest.mark.parametrize("points", [POINTS - 1, POINTS + 1, 2 * POINTS])
def test_record_of_the_wrong_length_fails(points):
    codes = three_level_codes(0.5, points)
    with pytest.raises(RecordError, match=f"holds {points} samples, {POINTS} needed"):
        spectrum.sndr_db(codes, BIN, OSR)


def test_tone_outside_the_band_fails():
    with pytest.raises(RecordError, match="not a whole bin"):
        spectrum.sndr_db(noisy_tone(0.5, SIGMA, tone_bin=129), 129, OSR)


# READING
def test_record_reads_back_exactly(tmp_path):
    codes = three_level_codes(0.5)
    path = tmp_path / "codes.txt"
    path.write_text("# output codes\n\n" + "".join(f"{int(code)}\n" for code in codes))
    assert np.array_equal(spectrum.read_record(path), codes)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="absent.txt: record is missing"):
        spectrum.read_record(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(RecordError, match="empty"):
        spectrum.read_record(path)


@pytest.mark.parametrize("word", ["0.5x", "nan"])
def test_garbled_line_fails(tmp_path, word):
    path = tmp_path / "codes.txt"
    write_values(path, [0.0] * 100, tail=word + "\n")
    with pytest.raises(RecordError, match="line 101 is garbled"):
        spectrum.read_record(path)


@pytest.mark.parametrize("word", ["7", "0.5", "-2", "1e-3"])
def test_value_that_is_no_code_fails(tmp_path, word):
    path = tmp_path / "codes.txt"
    write_values(path, [1, 0, -1] * 40, tail=word + "\n")
    with pytest.raises(RecordError, match=f"line 121 holds {word}, which is no output code"):
        spectrum.read_record(path)


def test_short_record_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_values(path, [0.0] * (POINTS - 1))
    with pytest.raises(RecordError, match="16383 values, 16384 needed"):
        spectrum.read_record(path)
