import numpy as np
import pytest

from baceld import bitstream


def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# WEIGHTED MEAN
def test_constant_stream_gives_its_level():
    assert bitstream.triangular_mean([1] * 256) == pytest.approx(1.0)
    assert bitstream.triangular_mean([-1] * 256) == pytest.approx(-1.0)


def test_known_answer_differs_from_plain_mean():
    # weights 1 2 2 1, so the middle samples count twice
    values = [0, 1, 1, 0]
    assert bitstream.triangular_mean(values) == pytest.approx(4 / 6)
    assert np.mean(values) == pytest.approx(0.5)


def test_sign_of_the_stream_is_kept():
    assert bitstream.triangular_mean([1, 0, 1, 0, 1, 1]) > 0
    assert bitstream.triangular_mean([-1, 0, -1, 0, -1, -1]) < 0


def test_unequal_values_in_both_orders():
    # The window is symmetric, so a stream and its reverse give the same mean.
    forward = [1, 1, 0, 0, 0, -1, 0, 1]
    expected = (1 * 1 + 2 * 1 + 3 * 0 + 4 * 0 + 4 * 0 + 3 * -1 + 2 * 0 + 1 * 1) / 20
    assert bitstream.triangular_mean(forward) == pytest.approx(expected)
    assert bitstream.triangular_mean(forward[::-1]) == pytest.approx(expected)


def test_half_scale_pattern_is_read_within_a_tenth_of_a_percent():
    # A first-order pattern at 0.5 FS: +1 and 0 in turn.
    stream = [1, 0] * 128
    assert abs(bitstream.triangular_mean(stream) - 0.5) < 1e-3


def test_too_short_or_not_a_number_fails():
    with pytest.raises(bitstream.RecordError):
        bitstream.triangular_mean([1])
    with pytest.raises(bitstream.RecordError):
        bitstream.triangular_mean([1, float("nan"), 0])


# DECODING
def test_codes_map_to_levels():
    vdd = 1.8
    assert list(bitstream.decode([0, 0, 1.8], [1.8, 0, 1.8], vdd)) == [1, 0, -1]


def test_code_10_fails():
    with pytest.raises(bitstream.RecordError, match="code 10"):
        bitstream.decode([1.8], [0.0], 1.8)


# RECORDS
def test_record_reads_back(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    record = bitstream.read_record(path, ["time", "v(a)"])
    assert list(record["v(a)"]) == [1.0, 2.0, 3.0]


def test_missing_record_fails(tmp_path):
    with pytest.raises(bitstream.RecordError, match="missing"):
        bitstream.read_record(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0]])
    with pytest.raises(bitstream.RecordError, match="no column v\\(b\\)"):
        bitstream.read_record(path, ["time", "v(b)"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 x3\n")
    with pytest.raises(bitstream.RecordError, match="line 4 is garbled"):
        bitstream.read_record(path, ["time", "v(a)"])


def test_short_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(bitstream.RecordError, match="garbled"):
        bitstream.read_record(path, ["time", "v(a)"])


# EDGES AND WINDOWS
def test_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert bitstream.rising_edges(time, signal, 0.9) == pytest.approx([1.5])
    assert bitstream.falling_edges(time, signal[::-1], 0.9) == pytest.approx([1.5])


def test_changes_are_counted_inside_windows_only():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 7), 1.8, 0.0)
    assert bitstream.changes_inside(time, signal, 0.9, [1.5], [2.5]) == 1
    assert bitstream.changes_inside(time, signal, 0.9, [3.0], [6.0]) == 0
    assert bitstream.changes_inside(time, signal, 0.9, [1.0, 6.5], [3.0, 7.5]) == 2


def test_undecided_samples_are_counted():
    assert bitstream.undecided([0.0, 0.5, 0.9, 1.7, 1.8], 1.8) == 2


def test_undecided_samples_are_read_at_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    settled = np.array([0.0, 1.8, 1.8, 0.0])
    hanging = np.array([0.0, 0.9, 0.9, 0.0])
    assert bitstream.undecided_at(time, [settled, hanging], [1.0, 2.0], 1.8) == 2
    assert bitstream.undecided_at(time, [settled, settled], [1.0, 2.0], 1.8) == 0
