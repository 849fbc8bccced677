import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import modulator
import sndr
from baceld import measure, model


# SNDR BENCH
def test_ideal_loop_at_the_bench_tone(tmp_path):
    # 48.8 kHz at -6 dBFS gives 69.1 dB, whose low harmonics fall in band.
    codes = sndr.record(model.ideal(), 25, sndr.AMPLITUDE, 1)
    assert sndr.filed_sndr(codes, 25, tmp_path / "codes.dat") == pytest.approx(69.08, abs=0.05)


def test_filed_record_with_a_bad_code_fails(tmp_path):
    codes = sndr.record(model.ideal(), 25, sndr.AMPLITUDE, 1)
    codes[100] = 2
    with pytest.raises(measure.RecordError, match="no output code"):
        sndr.filed_sndr(codes, 25, tmp_path / "codes.dat")


def test_filed_record_of_the_wrong_length_fails(tmp_path):
    codes = sndr.record(model.ideal(), 25, sndr.AMPLITUDE, 1)
    with pytest.raises(measure.RecordError, match="16383 values"):
        sndr.filed_sndr(codes[1:], 25, tmp_path / "codes.dat")


def test_level_sweep_known_answer():
    rows = sndr.level_sweep(model.ideal(), 25, levels_db=(-12, -6))
    assert [level for level, _ in rows] == [-12, -6]
    assert rows[1][1] == pytest.approx(69.14, abs=0.05)
    assert rows[0][1] < rows[1][1]


def test_overload_in_the_level_sweep_fails():
    with pytest.raises(measure.RecordError, match="held at"):
        sndr.level_sweep(model.ideal(), 25, levels_db=(-6, 6))


def test_at_least_four_seeds_that_differ(tmp_path):
    parameters = model.ideal(noise_rms=230e-6, inband_noise_rms=48e-6)
    figures = [sndr.filed_sndr(sndr.record(parameters, 25, sndr.AMPLITUDE, seed), 25, tmp_path / "codes.dat")
               for seed in sndr.SEEDS]
    assert len(sndr.SEEDS) >= 4
    assert len(set(figures)) == len(figures)


# MODULATOR BENCH
def test_model_states_in_millivolts():
    run = model.Run(np.zeros(4, dtype=int), np.array([0.3, -0.4, 0.0, 0.0]), np.array([0.1, 0.1, 0.1, -0.1]))
    states = modulator.model_states(run)
    assert states == pytest.approx({"x1_rms_mv": 250.0, "x1_peak_mv": 400.0, "x2_rms_mv": 100.0, "x2_peak_mv": 100.0})


@pytest.mark.parametrize("worst", modulator.STATES)
def test_state_error_is_the_largest_in_any_position(worst):
    transistors = {name: 100.0 for name in modulator.STATES}
    model_figures = {name: 110.0 for name in modulator.STATES}
    model_figures[worst] = 70.0
    assert modulator.state_error_pct(model_figures, transistors) == pytest.approx(30.0)


def test_state_error_against_a_missing_figure_fails():
    transistors = {name: 100.0 for name in modulator.STATES}
    transistors["x2_peak_mv"] = 0.0
    with pytest.raises(measure.RecordError):
        modulator.state_error_pct(transistors, transistors)
    with pytest.raises(KeyError):
        modulator.state_error_pct({"x1_rms_mv": 1.0}, transistors)
