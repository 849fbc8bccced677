import numpy as np
import pytest

from baceld import measure


def write_record(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# WEIGHTED MEAN
def test_constant_stream_gives_its_level():
    assert measure.triangular_mean([1] * 256) == pytest.approx(1.0)
    assert measure.triangular_mean([-1] * 256) == pytest.approx(-1.0)


def test_known_answer_differs_from_plain_mean():
    # weights 1 2 2 1, so the middle samples count twice
    values = [0, 1, 1, 0]
    assert measure.triangular_mean(values) == pytest.approx(4 / 6)
    assert np.mean(values) == pytest.approx(0.5)


def test_sign_of_the_stream_is_kept():
    assert measure.triangular_mean([1, 0, 1, 0, 1, 1]) > 0
    assert measure.triangular_mean([-1, 0, -1, 0, -1, -1]) < 0


def test_unequal_values_in_both_orders():
    # The window is symmetric, so a stream and its reverse give the same mean.
    forward = [1, 1, 0, 0, 0, -1, 0, 1]
    expected = (1 * 1 + 2 * 1 + 3 * 0 + 4 * 0 + 4 * 0 + 3 * -1 + 2 * 0 + 1 * 1) / 20
    assert measure.triangular_mean(forward) == pytest.approx(expected)
    assert measure.triangular_mean(forward[::-1]) == pytest.approx(expected)


def test_half_scale_pattern_is_read_within_a_tenth_of_a_percent():
    # A first-order pattern at 0.5 FS: +1 and 0 in turn.
    stream = [1, 0] * 128
    assert abs(measure.triangular_mean(stream) - 0.5) < 1e-3


def test_too_short_or_not_a_number_fails():
    with pytest.raises(measure.RecordError):
        measure.triangular_mean([1])
    with pytest.raises(measure.RecordError):
        measure.triangular_mean([1, float("nan"), 0])


# DECODING
def test_codes_map_to_levels():
    vdd = 1.8
    assert list(measure.decode([0, 0, 1.8], [1.8, 0, 1.8], vdd)) == [1, 0, -1]


def test_code_10_fails():
    with pytest.raises(measure.RecordError, match="code 10"):
        measure.decode([1.8], [0.0], 1.8)


# RECORDS
def test_record_reads_back(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]])
    record = measure.read_record(path, ["time", "v(a)"])
    assert list(record["v(a)"]) == [1.0, 2.0, 3.0]


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="missing"):
        measure.read_record(tmp_path / "absent.dat", ["time"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    write_record(path, ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0]])
    with pytest.raises(measure.RecordError, match="no column v\\(b\\)"):
        measure.read_record(path, ["time", "v(b)"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n2e-9 x3\n")
    with pytest.raises(measure.RecordError, match="line 4 is garbled"):
        measure.read_record(path, ["time", "v(a)"])


def test_short_line_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(measure.RecordError, match="garbled"):
        measure.read_record(path, ["time", "v(a)"])


# EDGES AND WINDOWS
def test_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.rising_edges(time, signal, 0.9) == pytest.approx([1.5])
    assert measure.falling_edges(time, signal[::-1], 0.9) == pytest.approx([1.5])


def test_changes_are_counted_inside_windows_only():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 7), 1.8, 0.0)
    assert measure.changes_inside(time, signal, 0.9, [1.5], [2.5]) == 1
    assert measure.changes_inside(time, signal, 0.9, [3.0], [6.0]) == 0
    assert measure.changes_inside(time, signal, 0.9, [1.0, 6.5], [3.0, 7.5]) == 2


def test_undecided_samples_are_counted():
    assert measure.undecided([0.0, 0.5, 0.9, 1.7, 1.8], 1.8) == 2


def test_undecided_samples_are_read_at_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    settled = np.array([0.0, 1.8, 1.8, 0.0])
    hanging = np.array([0.0, 0.9, 0.9, 0.0])
    assert measure.undecided_at(time, [settled, hanging], [1.0, 2.0], 1.8) == 2
    assert measure.undecided_at(time, [settled, settled], [1.0, 2.0], 1.8) == 0


# CLOCKS AND WINDOWS
PERIOD = 31.25e-9


def clock_record(cycles, register_delay=0.5e-9, step=0.25e-9):
    """p1 rising at each cycle start, and a register that takes a new code shortly after each rise."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = np.mod(time, PERIOD)
    p1 = np.where(phase < PERIOD / 2, 1.8, 0.0)
    p1[0] = 0.0
    return time, p1


def test_sample_instants_are_half_a_period_after_the_edge():
    edges = np.arange(4) * 10e-9
    assert measure.sample_instants(edges, 0.5) == pytest.approx(edges + 5e-9)
    # a factor of two or a shift by half a period would move every instant by 5 ns
    assert measure.sample_instants(edges, 0.25) == pytest.approx(edges + 2.5e-9)


def test_codes_are_read_in_their_own_cycle():
    time, p1 = clock_record(12)
    sequence = [1, 0, -1, 1, 1, 0, 0, -1, 1, -1, 0]
    levels = {1: (0.0, 1.8), 0: (0.0, 0.0), -1: (1.8, 1.8)}
    code1 = np.zeros_like(time)
    code0 = np.zeros_like(time)
    for cycle, code in enumerate(sequence):
        moved = time >= cycle * PERIOD + 0.5e-9
        code1[moved], code0[moved] = levels[code]
    edges = measure.rising_edges(time, p1, 0.9)
    read = measure.read_codes(time, code1, code0, edges[:len(sequence)], 1.8)
    assert list(read) == sequence


def test_window_skips_the_settling_clocks():
    edges = np.arange(10) * PERIOD
    window = measure.conversion_window(edges, 3, 4)
    assert window == pytest.approx(edges[3:7])


def test_window_needs_enough_clocks():
    with pytest.raises(measure.RecordError, match="only 7 clocks"):
        measure.conversion_window(np.arange(7) * PERIOD, 3, 4)


def test_clocks_are_counted_inside_the_window_only():
    edges = np.arange(10) * PERIOD
    assert measure.clocks_between(edges, 1.5 * PERIOD, 6.5 * PERIOD) == 5
    with pytest.raises(measure.RecordError):
        measure.clocks_between(edges, 6.5 * PERIOD, 1.5 * PERIOD)


def test_sampling_outside_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.RecordError, match="outside"):
        measure.samples_at(time, time, [2e-6])


def test_first_edge_names_the_missing_signal():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.RecordError, match="cal_done never rose"):
        measure.first_edge(time, np.zeros(11), 0.9, "cal_done")


# FIGURES
def test_error_is_in_percent_of_full_scale():
    assert measure.error_pct_fs(0.49, 0.5) == pytest.approx(1.0)
    assert measure.error_pct_fs(-0.505, -0.5) == pytest.approx(0.5)


def test_power_from_the_running_energy():
    time = np.linspace(0, 1e-6, 101)
    energy = 2.5e-3 * time
    energy[time > 0.5e-6] += 1e-12      # a step outside the window is not counted
    assert measure.average_power(time, energy, 0.1e-6, 0.4e-6) == pytest.approx(2.5e-3)


def test_worst_keeps_the_sign_in_either_order():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([0.5, 0.7]) == 0.7
    assert measure.worst([0.7, 0.5]) == 0.7


def test_worst_of_nothing_fails():
    with pytest.raises(measure.RecordError):
        measure.worst([])
    with pytest.raises(measure.RecordError):
        measure.worst([1.0, float("nan")])


# TRIM
def test_largest_local_step_in_either_order():
    trips = {15: 1.0e-3, 16: 3.0e-3, 20: 0.0, 21: 1.5e-3}
    assert measure.largest_local_step(trips, [15, 20]) == pytest.approx(2.0e-3)
    assert measure.largest_local_step(trips, [20, 15]) == pytest.approx(2.0e-3)


def test_local_step_is_not_the_average_step():
    # an even ramp of 1 mV a code, but 2.4 mV at the major carry
    trips = {code: code * 1e-3 for code in range(32)}
    for code in range(16, 32):
        trips[code] += 1.4e-3
    assert measure.largest_local_step(trips, [15]) == pytest.approx(2.4e-3)
    assert (trips[31] - trips[0]) / 31 < 1.1e-3


def test_local_step_needs_both_codes():
    with pytest.raises(measure.RecordError, match="codes 15 and 16"):
        measure.largest_local_step({15: 0.0}, [15])


def test_range_is_the_shorter_reach():
    trips = {0: -20e-3, 16: 1e-3, 31: 18e-3}
    assert measure.trim_range(trips) == pytest.approx(17e-3)
    flipped = {0: 18e-3, 16: 1e-3, 31: -20e-3}
    assert measure.trim_range(flipped) == pytest.approx(17e-3)


def test_trip_record_reads_both_comparators(tmp_path):
    path = tmp_path / "trips.dat"
    path.write_text("high 16 1.5e-3\nlow 16 -2e-3\nhigh 17 -0.1e-3\n")
    trips = measure.read_trips(path)
    assert trips["high"] == {16: 1.5e-3, 17: -0.1e-3}
    assert trips["low"] == {16: -2e-3}


@pytest.mark.parametrize("text, message", [
    ("high 16 1e-3\n", "both comparators"),
    ("high 16 1e-3\nlow sixteen 2e-3\n", "garbled"),
    ("high 16 1e-3\nlow 16\n", "garbled"),
    ("high 40 1e-3\nlow 16 1e-3\n", "out of range"),
    ("high 16 nan\nlow 16 1e-3\n", "out of range"),
])
def test_garbled_trip_record_fails(tmp_path, text, message):
    path = tmp_path / "trips.dat"
    path.write_text(text)
    with pytest.raises(measure.RecordError, match=message):
        measure.read_trips(path)


def test_missing_trip_record_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="missing"):
        measure.read_trips(tmp_path / "trips.dat")


# STATES
def test_states_are_read_where_phase_1_ends():
    # Each state holds its cycle's number through phase 1 and ramps to the next in phase 2.
    time, p1 = clock_record(12)
    cycle = np.floor(time / PERIOD)
    into_phase2 = np.clip((np.mod(time, PERIOD) - PERIOD / 2) / (PERIOD / 2), 0.0, 1.0)
    state = cycle + into_phase2
    rises = measure.rising_edges(time, p1, 0.9)[2:8]
    falls = measure.falling_edges(time, p1, 0.9)
    instants = measure.phase_ends(rises, falls) - 0.2e-9
    assert measure.samples_at(time, state, instants) == pytest.approx(np.arange(2, 8), abs=1e-9)
    # half a period later the ramp has moved every reading
    late = measure.samples_at(time, state, instants + PERIOD / 2)
    assert np.all(np.abs(late - np.arange(2, 8)) > 0.9)


def test_phase_end_needs_a_following_fall():
    with pytest.raises(measure.RecordError, match="no phase end"):
        measure.phase_ends([1.0, 3.0], [0.5, 2.0])
    assert list(measure.phase_ends([1.0, 3.0], [0.5, 2.0, 4.0, 5.0])) == [2.0, 4.0]


def test_rms_and_peak_known_answer():
    rms, peak = measure.rms_and_peak([0.3, -0.4, 0.0, 0.0])
    assert rms == pytest.approx(0.25)
    assert peak == pytest.approx(0.4)
    # an offset counts in the rms
    assert measure.rms_and_peak([0.2, 0.2])[0] == pytest.approx(0.2)


def test_rms_of_nothing_fails():
    with pytest.raises(measure.RecordError):
        measure.rms_and_peak([])
    with pytest.raises(measure.RecordError):
        measure.rms_and_peak([0.1, float("inf")])


def test_relative_error_known_answer():
    assert measure.relative_error_pct(120.0, 100.0) == pytest.approx(20.0)
    assert measure.relative_error_pct(80.0, 100.0) == pytest.approx(20.0)
    assert measure.relative_error_pct(100.0, 80.0) == pytest.approx(25.0)
    with pytest.raises(measure.RecordError):
        measure.relative_error_pct(1.0, 0.0)
    with pytest.raises(measure.RecordError):
        measure.relative_error_pct(float("nan"), 1.0)


def test_lowest_in_either_order():
    assert measure.lowest([67.6, 68.9, 67.2, 69.0]) == 67.2
    assert measure.lowest([69.0, 67.2, 68.9, 67.6]) == 67.2
    with pytest.raises(measure.RecordError):
        measure.lowest([])
    with pytest.raises(measure.RecordError):
        measure.lowest([67.0, float("nan")])


# START-UP
def decay(instants, start, final, tau):
    return final + (start - final) * np.exp(-instants / tau)


def test_settling_of_a_decay_known_answer():
    # 0.8 V above a 0.2 V level with tau = 0.3 us enters a 10 mV band at tau ln(80) = 1.315 us.
    instants = np.arange(0, 4e-6, 31.25e-9)
    settled = measure.settled_from(instants, decay(instants, 1.0, 0.2, 0.3e-6), 0.2, 0.010)
    assert settled == pytest.approx(0.3e-6 * np.log(80), abs=31.25e-9)


def test_settling_band_is_not_off_by_two():
    instants = np.arange(0, 4e-6, 31.25e-9)
    values = decay(instants, 1.0, 0.2, 0.3e-6)
    wide = measure.settled_from(instants, values, 0.2, 0.020)
    narrow = measure.settled_from(instants, values, 0.2, 0.005)
    assert wide == pytest.approx(0.3e-6 * np.log(40), abs=31.25e-9)
    assert narrow == pytest.approx(0.3e-6 * np.log(160), abs=31.25e-9)


def test_settling_from_below_takes_the_same_time():
    instants = np.arange(0, 4e-6, 31.25e-9)
    above = measure.settled_from(instants, decay(instants, 1.0, 0.2, 0.3e-6), 0.2, 0.010)
    below = measure.settled_from(instants, decay(instants, -0.6, 0.2, 0.3e-6), 0.2, 0.010)
    assert below == pytest.approx(above)


def test_settling_counts_the_last_excursion():
    # in the band, out again at the fourth sample, then back for good
    values = [0.5, 0.2, 0.2, 0.25, 0.2, 0.2]
    instants = [0, 1, 2, 3, 4, 5]
    assert measure.settled_from(instants, values, 0.2, 0.01) == 4
    assert measure.settled_from(instants, [0.5, 0.25, 0.2, 0.2, 0.2, 0.2], 0.2, 0.01) == 2
    assert measure.settled_from(instants, [0.2] * 6, 0.2, 0.01) == 0


def test_settling_still_outside_at_the_end_fails():
    with pytest.raises(measure.RecordError, match="still outside"):
        measure.settled_from([0, 1, 2], [0.2, 0.2, 0.3], 0.2, 0.01)
    with pytest.raises(measure.RecordError):
        measure.settled_from([0, 1, 2], [0.2, float("nan"), 0.2], 0.2, 0.01)
    with pytest.raises(measure.RecordError):
        measure.settled_from([0, 1], [0.2, 0.2, 0.2], 0.2, 0.01)


def test_final_level_known_answer():
    values = [1.0, 0.5] + [0.30, 0.31, 0.29, 0.30]
    assert measure.final_level(values, 4, 0.05) == pytest.approx(0.30)


def test_final_level_of_a_moving_or_short_tail_fails():
    with pytest.raises(measure.RecordError, match="still span"):
        measure.final_level([0.30, 0.31, 0.32, 0.33], 4, 0.02)
    with pytest.raises(measure.RecordError, match="needed"):
        measure.final_level([0.30, 0.30, 0.30], 4, 0.02)
