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


# REFERENCE LOOP
# The loop of the architecture written out again in full-scale units, apart from the model's charge
# equations. Both integrators delay by a clock, v[n] reaches the DAC and the kf branch in cycle n + 1, and
# the thresholds sit at +-0.5 of the reference on the adder's input scale. Cs2/Ci2 = 0.4 sets the second
# stage, so that x2 is 0.2 of the double integral, as the adder weight of 2.680 needs for b2.
def difference_equations(u):
    k1, k2 = 0.5, 0.4
    weight_u, weight_x1, weight_x2, kf, threshold = 1.0, 3.608, 2.680, 1.268, 0.5
    x1 = x2 = 0.0
    v_last = 0
    codes, x1s, x2s = [], [], []
    for u_n in u:
        y = weight_u * u_n + weight_x1 * x1 + weight_x2 * x2 - kf * v_last
        v = 1 if y > threshold else -1 if y < -threshold else 0
        codes.append(v)
        x1s.append(x1)
        x2s.append(x2)
        x1, x2 = x1 + k1 * (u_n - v_last), x2 + k2 * x1
        v_last = v
    return np.array(codes), np.array(x1s), np.array(x2s)


def sine(amplitude, tone_bin, clocks=SETTLE + POINTS):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / POINTS)


@pytest.mark.parametrize("amplitude", [0.5, 0.9])
@pytest.mark.parametrize("tone_bin", [25, 61])
def test_model_follows_the_difference_equations(amplitude, tone_bin):
    u = sine(amplitude, tone_bin)
    codes, x1, x2 = difference_equations(u)
    run = model.run(model.ideal(), u)
    assert np.array_equal(run.codes, codes)
    assert run.x1 == pytest.approx(x1 * model.FULL_SCALE, abs=1e-9)
    assert run.x2 == pytest.approx(x2 * model.FULL_SCALE, abs=1e-9)


@pytest.mark.parametrize("amplitude, x1_peak, x2_peak", [(0.5, 0.230, 0.183), (0.9, 0.236, 0.403)])
def test_state_peaks(amplitude, x1_peak, x2_peak):
    # Peaks of the reference at bin 61, in volts. The plan gives 0.24 V at -6 dBFS and 0.40 V at 0.9 FS.
    _, x1, x2 = difference_equations(sine(amplitude, 61))
    assert np.abs(x1).max() * model.FULL_SCALE == pytest.approx(x1_peak, abs=1e-3)
    assert np.abs(x2).max() * model.FULL_SCALE == pytest.approx(x2_peak, abs=1e-3)
    run = model.run(model.ideal(), sine(amplitude, 61))
    assert np.abs(run.x1).max() == pytest.approx(x1_peak, abs=1e-3)
    assert np.abs(run.x2).max() == pytest.approx(x2_peak, abs=1e-3)


def test_ideal_sqnr_known_answer():
    # 119 kHz at -6 dBFS. The figure moves by up to 2 dB with the tone's starting phase, so the
    # phase and the 512 dropped clocks are part of the answer.
    codes = model.simulate(model.ideal(), sine(0.5, 61))[SETTLE:]
    assert spectrum.sndr_db(codes, 61, 64) == pytest.approx(73.20, abs=0.1)


def test_plan_coefficients():
    c = model.ideal().coefficients()
    assert c["b1"] == pytest.approx(1.8038, abs=1e-3)
    assert c["b2"] == pytest.approx(0.5359, abs=1e-3)
    assert c["kf"] == pytest.approx(1.2679, abs=1e-3)
    assert c["threshold"] == pytest.approx(0.5)


@pytest.mark.parametrize("level", [0.5, 0.25, 0.0, -0.5])
def test_dc_mean_follows_input(level):
    assert model.dc_mean(model.ideal(), level, 256) == pytest.approx(level, abs=0.002)


def test_states_stop_at_the_ends_of_the_transfer():
    # The ideal amplifier's transfer ends at the OTA's range, so an overload holds both states there.
    run = model.run(model.ideal(), np.full(400, 1.5))
    assert np.abs(run.x1).max() == pytest.approx(model.SWING)
    assert np.abs(run.x2).max() == pytest.approx(model.SWING)


def test_gain_collapse_past_the_range_is_used():
    # 60 dB to 0.5 V, then 20 dB to the table's end at 0.75 V, where the output stops.
    output = np.array([-0.75, -0.5, 0.5, 0.75])
    needed = np.array([-0.5e-3 - 0.025, -0.5e-3, 0.5e-3, 0.5e-3 + 0.025])
    ci, sampling = 2e-12, 2e-12
    integrator = model.Integrator(ci, sampling, 0.0, output, needed)
    x, charge = 0.45, 0.3e-12
    # In the collapsed segment h(x') = 0.5e-3 + (x' - 0.5)/10, and h(x) = x/1000.
    expected = (ci * x + ci * x / 1000 + charge - (ci + sampling) * (0.5e-3 - 0.05)) / (ci + (ci + sampling) / 10)
    assert 0.5 < expected < 0.75
    assert integrator.step(x, charge) == pytest.approx(expected, rel=1e-9)
    assert integrator.step(x, 2e-12) == pytest.approx(0.75)


def test_transfer_that_folds_back_fails():
    with pytest.raises(ValueError, match="folds back"):
        model.Integrator(2e-12, 2e-12, 0.0, [-0.5, 0.0, 0.5], [-0.001, 0.5, 0.001])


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


def in_band_rms(noise, band=model.BAND, rate=model.CLOCK):
    bins = np.fft.rfft(noise)
    frequency = np.fft.rfftfreq(noise.size, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(2 * np.sum(np.abs(bins[inside]) ** 2)) / noise.size


@pytest.mark.parametrize("count", [288, SETTLE + POINTS])
def test_band_noise_holds_its_rms_in_band(count):
    noise = model.band_noise(count, 35.7e-6, np.random.default_rng(5))
    assert in_band_rms(noise) == pytest.approx(35.7e-6, rel=1e-9)
    assert in_band_rms(noise, band=(0.0, model.CLOCK / 2)) == pytest.approx(35.7e-6, rel=1e-9)
    assert in_band_rms(noise, band=(1.01 * model.BAND[1], model.CLOCK / 2)) < 1e-12


def test_band_noise_needs_a_bin_in_band():
    with pytest.raises(ValueError, match="hold no bin"):
        model.band_noise(100, 1e-6, np.random.default_rng(1))


def test_inband_noise_is_not_divided_by_the_oversampling_ratio():
    # 1 mV rms in band on a 0.25 V tone is 45.0 dB on its own, and 63 dB if it were spread over Nyquist.
    # The record's 128 in-band bins leave about 0.4 dB of scatter.
    noisy, tone_bin = tone_record(model.ideal(inband_noise_rms=1e-3))
    quiet, _ = tone_record(model.ideal())
    signal = 0.25 ** 2 / 2
    quantization = signal / 10 ** (spectrum.sndr_db(quiet, tone_bin, 64) / 10)
    expected = 10 * math.log10(signal / (1e-3 ** 2 + quantization))
    assert spectrum.sndr_db(noisy, tone_bin, 64) == pytest.approx(expected, abs=1.0)


def test_seed_repeats():
    parameters = model.ideal(noise_rms=1e-4, inband_noise_rms=1e-4)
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
