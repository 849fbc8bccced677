import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import modulator
import sndr
import startup_post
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


# START-UP BENCH
def startup_record(tau=0.3e-6, stop=4e-6, ramp=20e-9):
    """vdd stepped up in 20 ns, a 32 MHz p1 from the end of the ramp and vcmi falling from 1 V to 0.2 V."""
    time = np.arange(0, stop, 0.5e-9)
    period = 31.25e-9
    vdd = 1.8 * np.clip(time / ramp, 0, 1)
    p1 = np.where((time > ramp) & (((time - ramp) % period) < period / 2), 1.8, 0.0)
    vcmi = 0.2 + 0.8 * np.exp(-np.clip(time - ramp, 0, None) / tau)
    return {"time": time, "v(vdd)": vdd, "v(xmod.p1)": p1, "v(xmod.vcmi)": vcmi}


def test_startup_known_answer():
    figures = startup_post.vcmi_figures(startup_record())
    # read at the end of each phase 1, so up to one clock late
    assert 0.3 * np.log(80) <= figures["vcmi_settle_us"] <= 0.3 * np.log(80) + 0.032
    assert figures["vcmi_final_v"] == pytest.approx(0.2, abs=1e-4)
    assert figures["vcmi_peak_v"] < 1.0


def test_startup_time_counts_from_the_end_of_the_ramp():
    short = startup_post.vcmi_figures(startup_record(ramp=20e-9))["vcmi_settle_us"]
    long = startup_post.vcmi_figures(startup_record(ramp=500e-9))["vcmi_settle_us"]
    assert long == pytest.approx(short, abs=0.032)
    doubled = startup_post.vcmi_figures(startup_record(tau=0.6e-6, stop=6e-6))["vcmi_settle_us"]
    assert doubled == pytest.approx(2 * short, abs=0.064)


def test_startup_record_that_ends_before_vcmi_settles_fails():
    with pytest.raises(measure.RecordError):
        startup_post.vcmi_figures(startup_record(tau=1e-6, stop=3e-6))


def test_startup_record_without_vcmi_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("time v(vdd) v(xmod.p1)\n0 0 0\n1e-9 1.8 0\n")
    with pytest.raises(measure.RecordError, match="no column"):
        measure.read_record(path, startup_post.COLUMNS)
