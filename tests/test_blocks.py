from pathlib import Path

import numpy as np
import pytest

from baceld import blocks, model

CASES = Path(__file__).resolve().parent / "cases"


# CAPACITORS
NETLIST = """
.subckt integrator1_network vinp vinn sump sumn outp outn vcm vcmi p1 p1d p2 p2d rst vdd vss
xcs_p leftp rightp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
rsome a b 1k
cw_sump sump vss 10f
.ends
.SUBCKT adder inp inn
XCHX1P yhn h_x1_lp sky130_fd_pr__cap_mim_m3_1 W=29.7 L=2.27 MF=1 m=1
XCHUP yhn h_u_lp sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ENDS
"""


def test_capacitor_sizes_are_read_by_instance():
    cells = blocks.subcircuits(NETLIST)
    assert blocks.mim_size(blocks.instance(cells, "integrator1_network", "xcs_p")) == ("22.2", "22.2")
    assert blocks.mim_size(blocks.instance(cells, "adder", "xchx1p")) == ("29.7", "2.27")
    assert blocks.wire_capacitance(blocks.instance(cells, "integrator1_network", "cw_sump")) == pytest.approx(10e-15)


def test_capacitor_that_is_not_mim_fails():
    cells = blocks.subcircuits(NETLIST)
    with pytest.raises(blocks.BlockError, match="not a MIM capacitor"):
        blocks.mim_size(blocks.instance(cells, "adder", "xchup"))
    with pytest.raises(blocks.BlockError, match="not a plain capacitor"):
        blocks.wire_capacitance(blocks.instance(cells, "integrator1_network", "rsome"))
    with pytest.raises(blocks.BlockError, match="no instance xci_p"):
        blocks.instance(cells, "integrator1_network", "xci_p")
    with pytest.raises(blocks.BlockError, match="no subcircuit dac"):
        blocks.instance(cells, "dac", "xc1")


@pytest.mark.parametrize("text, value", [
    ("10f", 10e-15), ("0.2p", 0.2e-12), ("1.5e-14", 1.5e-14), ("15fF", 15e-15), ("2MEG", 2e6), ("3m", 3e-3),
])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f10", "1..5p", "ten"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(blocks.BlockError, match="not a SPICE number"):
        blocks.spice_number(text)


def capacitor_log(values):
    return "".join(f"{key}_f = {values[key]:e}\n" for key in blocks.CAPACITORS)


PLAN = {"cs1": 1e-12, "ci1": 2e-12, "cs2": 0.2e-12, "ci2": 0.5e-12, "cd1": 1e-12, "u": 40e-15, "x1": 144.3e-15,
        "x2": 107.2e-15, "kf": 50.7e-15, "threshold": 20e-15}


def test_capacitor_log_reads_back():
    values = blocks.read_capacitors("Circuit: capacitors\n" + capacitor_log(PLAN))
    assert values == pytest.approx(PLAN)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ci2_f", "ci2f"),
    lambda text: text + "cs1_f = 1.0e-12\n",
    lambda text: text.replace("1.000000e-12", "nan", 1),
    lambda text: text.replace("2.000000e-12", "-2.000000e-12"),
])
def test_garbled_capacitor_log_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.read_capacitors(change(capacitor_log(PLAN)))


# OTA TRANSFER
def ota_log(gain=1000.0, offset=2e-3, top=0.75):
    levels = np.round(np.arange(-top - 0.01, top + 0.005, 0.01), 6)
    lines = [f"level {level:.6f} {level / gain + offset:.9f}" for level in levels]
    return "\n".join(["min_gain_db = 59.5"] + lines) + "\n"


def test_ota_transfer_reads_to_its_ends_with_the_offset_removed():
    listing = "level                                    -0.71\nblevel#branch                                0\n"
    out, into, minimum = blocks.read_ota_transfer(listing + ota_log())
    assert minimum == pytest.approx(59.5)
    assert out[0] == pytest.approx(-0.75) and out[-1] == pytest.approx(0.75)
    assert np.interp(0.0, out, into) == pytest.approx(0.0, abs=1e-12)
    assert into[-1] == pytest.approx(0.75e-3)


def test_ota_transfer_ends_where_the_output_stops_rising():
    # The output gets no further than 0.68 V and then falls back while the input runs away.
    text = ota_log()
    for level, reading in ((0.69, 0.679), (0.70, 0.675), (0.71, 0.676)):
        text = text.replace(f"level {level:.6f} ", f"level {reading:.6f} ")
    out, into, _ = blocks.read_ota_transfer(text)
    assert out[0] == pytest.approx(-0.75) and out[-1] == pytest.approx(0.68)


def test_ota_input_may_dip_where_the_gain_is_high():
    # At 80 dB a 10 mV level moves the input by 1 uV, less than the bench's noise.
    text = ota_log(gain=1e4, offset=0.0).replace("level 0.200000 0.000020000", "level 0.200000 0.000018500")
    out, into, _ = blocks.read_ota_transfer(text)
    assert out[-1] == pytest.approx(0.75)
    assert np.diff(into).min() < 0
    integrator = model.Integrator(2e-12, 2e-12, 0.0, out, into)
    assert integrator.step(0.195, 0.01e-12) == pytest.approx(0.2, abs=1e-4)


def test_ota_input_that_falls_fails():
    with pytest.raises(blocks.BlockError, match="input does not rise"):
        blocks.read_ota_transfer(ota_log(gain=-1000.0))


@pytest.mark.parametrize("text", [
    ota_log(top=0.49),
    ota_log().replace("level 0.480000", "level 0.470000"),
    ota_log().replace("level -0.490000", "level -0.480000"),
])
def test_ota_transfer_inside_the_range_fails(text):
    with pytest.raises(blocks.BlockError, match="inside the range"):
        blocks.read_ota_transfer(text)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("min_gain_db = 59.5\n", ""),
    lambda text: "\n".join(text.splitlines()[:60]),
    lambda text: text.replace("level 0.100000", "level 0.300000"),
    lambda text: text.replace("level 0.000000", "level nan"),
])
def test_garbled_ota_log_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.read_ota_transfer(change(ota_log()))


# SETTLING
def settling_log(left_a, left_b):
    # ideal step k1 (u - v) from 0.1 V with u = 0.2 V: +0.35 V at code -1, and with u = -0.2 V, -0.35 V at +1
    out_a = 0.1 + 0.35 * (1 - left_a)
    out_b = 0.1 - 0.35 * (1 - left_b)
    return f"error_pct = 0.5\nsteps 0.1 {out_a} 0.2 0.5 0.1 {out_b} -0.2 0.5\n"


def test_settling_residue_known_answer():
    steps, error = blocks.read_steps(settling_log(0.01, 0.03))
    assert error == pytest.approx(0.5)
    assert blocks.settling_left(steps, model.ideal()) == pytest.approx(0.02)


def test_settling_residue_beyond_finite_gain():
    # A run that stops at the static step of a gain of 100 leaves nothing beyond finite gain. Against an
    # ideal amplifier it leaves the gain error, from Ci x' + (Ci + C) x'/A = Ci x + Ci x/A + q.
    gain = 100.0
    p = model.ideal(ota_output=np.array([-0.5, 0.5]), ota_input=np.array([-0.5, 0.5]) / gain)
    ci, total = p.ci1, p.ci1 + p.cs1 + p.cd1
    ends = [(ci * 0.1 + ci * 0.1 / gain + charge) / (ci + total / gain) for charge in (0.7e-12, -0.7e-12)]
    steps, _ = blocks.read_steps(f"error_pct = 3\nsteps 0.1 {ends[0]} 0.2 0.5 0.1 {ends[1]} -0.2 0.5\n")
    assert blocks.settling_left(steps, p) == pytest.approx(0.0, abs=1e-9)
    short = [1 - (end - 0.1) / (charge / ci) for end, charge in zip(ends, (0.7e-12, -0.7e-12))]
    assert blocks.settling_left(steps, model.ideal()) == pytest.approx(np.mean(short))
    assert np.mean(short) == pytest.approx(0.0196, abs=1e-4)


@pytest.mark.parametrize("text", [
    "error_pct = 0.5\nsteps 0.1 0.44 0.2 0.5 0.1 -0.24 -0.2\n",
    "error_pct = 0.5\n",
    "steps 0.1 0.44 0.2 0.5 0.1 -0.24 -0.2 0.5\n",
    "error_pct = 0.5\nsteps 0.1 0.1 0.0 -0.0 0.1 -0.24 -0.2 0.5\n",
])
def test_garbled_settling_log_fails(text):
    with pytest.raises(blocks.BlockError):
        steps, _ = blocks.read_steps(text)
        blocks.settling_left(steps, model.ideal())


# ADDER AND TRIP POINTS
def test_adder_attenuation_from_the_bench_log():
    # The 0.1 V step moves the high copy from -26.4004 mV to -15.8356 mV, against 0.1/9.056 V for ideal charge sharing.
    text = (CASES / "adder_tt.txt").read_text()
    adder = model.ideal().adder
    expected = (0.0264004 - 0.0158356) / 0.1 * sum(adder.values()) / adder["u"]
    assert blocks.adder_attenuation(text, adder) == pytest.approx(expected)
    assert blocks.adder_attenuation(text, adder) == pytest.approx(0.9567, abs=1e-4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("high copy", "high cpy"),
    lambda text: text + text,
    lambda text: text.replace("-0.0158356", "-0.0158356 0.1"),
    lambda text: text.replace("-0.0158356", "-0.0258356"),
])
def test_garbled_adder_log_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.adder_attenuation(change((CASES / "adder_tt.txt").read_text()), model.ideal().adder)


def test_trip_points_are_divided_by_the_attenuation():
    referred = blocks.refer_trips({"high": 2.0e-3, "low": -1.0e-3}, 0.8)
    assert referred == pytest.approx({"high": 2.5e-3, "low": -1.25e-3})


def test_found_codes_and_their_trip_points():
    found = blocks.read_found("found high 15\nfound low 17\nbisection 3\n")
    assert found == {"high": 15, "low": 17}
    trips = {"high": {15: 1.0e-3, 16: 2.0e-3}, "low": {16: -3.0e-3, 17: -0.5e-3}}
    assert blocks.trips_at(trips, found) == {"high": 1.0e-3, "low": -0.5e-3}
    with pytest.raises(blocks.BlockError, match="comparator low at code 18"):
        blocks.trips_at(trips, {"high": 15, "low": 18})


@pytest.mark.parametrize("text", ["", "found high 15\n", "found high 15\nfound low x\n", "found high 15\nfound low 40\n"])
def test_garbled_found_codes_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.read_found(text)


# NOISE
NOISE_LOG = """integrated noise (differential) across Cs1 1.2e-4 V
sample_noise_uv = 2.268000e+02
ota_inband_noise_uv = 3.570000e+01
"""


def test_both_noise_terms_are_read():
    white, inband = blocks.read_noise(NOISE_LOG)
    assert white == pytest.approx(226.8e-6)
    assert inband == pytest.approx(35.7e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("ota_inband_noise_uv", "inband_noise_uv"),
    lambda text: text.replace("2.268000e+02", "-2.268000e+02"),
    lambda text: text.replace("3.570000e+01", "nan"),
    lambda text: text + "sample_noise_uv = 1.0\n",
])
def test_garbled_noise_log_fails(change):
    with pytest.raises(blocks.BlockError):
        blocks.read_noise(change(NOISE_LOG))
