import math

import numpy as np
import pytest

from baceld import model, spectrum

POINTS = 16384
SETTLE = 512


def tone_record(parameters, amplitude=0.5, seed=1):
    tone_bin = spectrum.coherent_bin(POINTS, 32e6, 50e3)
    u = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(SETTLE + POINTS) / POINTS)
    return model.simulate(parameters, u, seed)[SETTLE:], tone_bin


def test_plan_coefficients():
    c = model.ideal().coefficients()
    assert c["b1"] == pytest.approx(1.8038, abs=1e-3)
    assert c["b2"] == pytest.approx(0.5359, abs=1e-3)
    assert c["kf"] == pytest.approx(1.2679, abs=1e-3)
    assert c["threshold"] == pytest.approx(0.5)


@pytest.mark.parametrize("level", [0.5, 0.25, 0.0, -0.5])
def test_dc_mean_follows_input(level):
    assert model.dc_mean(model.ideal(), level, 256) == pytest.approx(level, abs=0.002)


def test_finite_gain_step_matches_closed_form():
    gain = 300.0
    ci, sampling, parasitic = 2e-12, 2e-12, 0.1e-12
    integrator = model.Integrator(ci, sampling, parasitic, [-1.0, 1.0], [-1 / gain, 1 / gain])
    x, charge = 0.2, 1e-12 * 0.1
    expected = (ci * x + (ci + parasitic) * x / gain + charge) / (ci + (ci + sampling + parasitic) / gain)
    assert integrator.step(x, charge) == pytest.approx(expected, rel=1e-6)


def test_ideal_sqnr_is_second_order():
    codes, tone_bin = tone_record(model.ideal())
    sndr = spectrum.sndr_db(codes, tone_bin, 64)
    assert 66 < sndr < 76


def test_white_noise_sets_the_floor():
    # 1 mV rms a sample on a 0.25 V tone leaves 63.0 dB in band at OSR 64, beside about 69 dB of SQNR.
    noisy, tone_bin = tone_record(model.ideal(noise_rms=1e-3))
    quiet, _ = tone_record(model.ideal())
    signal = 0.25 ** 2 / 2
    thermal = 1e-3 ** 2 / 64
    quantization = signal / 10 ** (spectrum.sndr_db(quiet, tone_bin, 64) / 10)
    expected = 10 * math.log10(signal / (thermal + quantization))
    assert spectrum.sndr_db(noisy, tone_bin, 64) == pytest.approx(expected, abs=1.0)


def test_seed_repeats():
    parameters = model.ideal(noise_rms=1e-4)
    first, _ = tone_record(parameters, seed=3)
    again, _ = tone_record(parameters, seed=3)
    other, _ = tone_record(parameters, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_low_gain_costs_sndr():
    quiet, tone_bin = tone_record(model.ideal())
    leaky, _ = tone_record(model.ideal(ota_output=np.array([-1.0, 1.0]), ota_input=np.array([-0.1, 0.1])))
    assert spectrum.sndr_db(leaky, tone_bin, 64) < spectrum.sndr_db(quiet, tone_bin, 64) - 6


def test_linear_settling_scales_the_first_integrator():
    # With an ideal amplifier, a step left 30 % short is the same loop as Cs1 and Cd1 30 % smaller.
    slow, _ = tone_record(model.ideal(settling_error=0.3))
    scaled, _ = tone_record(model.ideal(cs1=0.7e-12, cd1=0.7e-12))
    assert np.array_equal(slow, scaled)


def test_offsets_are_shaped():
    shifted = model.ideal(trip_high=3e-3, trip_low=-3e-3)
    assert model.dc_mean(shifted, 0.5, 256) == pytest.approx(0.5, abs=0.002)
