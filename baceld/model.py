from dataclasses import dataclass, field

import numpy as np

from baceld import measure

FULL_SCALE = 0.5        # V, differential peak
REFERENCE = 0.5         # V, refp - refn
SWING = 0.5             # V differential, the OTA's output range (0.65 V to 1.15 V a side)
CLOCK = 32e6            # Hz
BAND = (100.0, 250e3)   # Hz, where OTA1's in-band noise is integrated


@dataclass
class Parameters:
    """Capacitances in farads, voltages differential in volts."""
    cs1: float
    ci1: float
    cd1: float
    cp1: float
    cs2: float
    ci2: float
    cp2: float
    adder: dict         # u, x1, x2, kf and threshold capacitors of one adder copy and side
    ota_output: np.ndarray = field(default_factory=lambda: np.array([-SWING, SWING]))
    ota_input: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))     # OTA static transfer
    settling_error: float = 0.0         # fraction of each step of integrator 1 left unsettled
    trip_high: float = 0.0              # comparator trip points after trim, adder-input units
    trip_low: float = 0.0
    noise_rms: float = 0.0              # input-referred white noise per sample (estimate)
    inband_noise_rms: float = 0.0       # OTA1's input-referred noise from 100 Hz to 250 kHz (estimate)

    def coefficients(self):
        """Loop coefficients in full-scale units, as the architecture names them."""
        adder = self.adder
        k1 = self.cs1 / self.ci1
        k2 = self.cs2 / self.ci2
        return {
            "k1": k1,
            "k2": k2,
            "dac": self.cd1 / self.ci1,
            "b1": adder["x1"] / adder["u"] * k1,
            "b2": adder["x2"] / adder["u"] * k1 * k2,
            "kf": adder["kf"] / adder["u"],
            "threshold": adder["threshold"] / adder["u"],
        }


def ideal(**changes):
    """The plan's capacitor ratios with ideal amplifiers, for tests and as a reference."""
    unit = 1e-15
    adder = {"u": 40 * unit, "x1": 3.608 * 40 * unit, "x2": 2.680 * 40 * unit, "kf": 1.268 * 40 * unit,
             "threshold": 0.5 * 40 * unit}
    values = dict(cs1=1e-12, ci1=2e-12, cd1=1e-12, cp1=0.0, cs2=0.2e-12, ci2=0.5e-12, cp2=0.0, adder=adder)
    values.update(changes)
    return Parameters(**values)


# INTEGRATOR WITH A FINITE-GAIN AMPLIFIER
# The amplifier needs an input h(x) to hold output x, so dh/dx = 1/A(x). Charge at the summing node with
# sampling capacitors C, integrating capacitor Ci and parasitic Cp gives
#     Ci x' + (Ci + C + Cp) h(x') = Ci x + (Ci + Cp) h(x) + q
# where q is the charge that the phase brings. Both sides are piecewise linear on the levels of the
# measured transfer, so x' is found exactly by interpolating between them.
class Integrator:
    def __init__(self, ci, sampling, parasitic, output, input):
        self.ci = ci
        self.total = ci + sampling + parasitic
        self.held = ci + parasitic
        self.output = np.asarray(output, dtype=float)
        self.input = np.asarray(input, dtype=float)
        self.left = ci * self.output + self.total * self.input
        if np.any(np.diff(self.output) <= 0) or np.any(np.diff(self.left) <= 0):
            raise ValueError("the amplifier's transfer folds back, so the charge balance has no single solution")

    def needed_input(self, x):
        return np.interp(x, self.output, self.input)

    # The output stops at the ends of the measured transfer, which is where the OTA runs out of range.
    # Charge that the amplifier cannot take there is lost, as in the circuit.
    def step(self, x, charge):
        right = self.ci * x + self.held * self.needed_input(x) + charge
        return float(np.interp(right, self.left, self.output))


# NOISE
def band_noise(count, rms, rng, rate=CLOCK, band=BAND):
    """Gaussian noise with no power outside the band, scaled to the given rms."""
    if rms == 0:
        return np.zeros(count)
    frequency = np.fft.rfftfreq(count, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise ValueError(f"{count} samples at {rate:g} Hz hold no bin from {band[0]:g} Hz to {band[1]:g} Hz")
    spectrum = np.fft.rfft(rng.normal(0.0, 1.0, count))
    spectrum[~inside] = 0.0
    noise = np.fft.irfft(spectrum, count)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


# MODULATOR
@dataclass
class Run:
    codes: np.ndarray   # -1, 0, +1
    x1: np.ndarray      # V differential, as the adder samples them in phase 1 of each clock
    x2: np.ndarray


def run(parameters, u, seed=1):
    """Codes and states for an input u in full-scale units."""
    p = parameters
    first = Integrator(p.ci1, p.cs1 + p.cd1, p.cp1, p.ota_output, p.ota_input)
    second = Integrator(p.ci2, p.cs2, p.cp2, p.ota_output, p.ota_input)
    adder = p.adder
    total = sum(adder.values())
    threshold = adder["threshold"] * REFERENCE / total

    # The white term is spread over the Nyquist band. The in-band term is OTA1's noise as .noise gives
    # it over the signal band, so it is added as it is and never divided by the oversampling ratio.
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, p.noise_rms, len(u))
    noise += band_noise(len(u), p.inband_noise_rms, rng)

    volts = np.asarray(u, dtype=float) * FULL_SCALE
    codes = np.zeros(len(u), dtype=int)
    states = np.zeros((2, len(u)))
    x1 = x2 = 0.0
    previous = 0

    for n, level in enumerate(volts):
        sample = level + noise[n]
        states[:, n] = x1, x2

        # PHASE 1: adder samples u, x1, x2 and the kf level of v[n-1]
        y = (adder["u"] * sample + adder["x1"] * x1 + adder["x2"] * x2
             - adder["kf"] * REFERENCE * previous) / total
        high = y - threshold > p.trip_high
        low = y + threshold > p.trip_low
        code = int(high) + int(low) - 1

        # PHASE 2: integrator 1 takes u[n] less the DAC charge of v[n-1], integrator 2 takes x1[n]
        settled = first.step(x1, p.cs1 * sample - p.cd1 * REFERENCE * previous)
        x1_next = x1 + (1 - p.settling_error) * (settled - x1)
        x2 = second.step(x2, p.cs2 * x1)
        x1 = x1_next
        codes[n] = code
        previous = code
    return Run(codes, states[0], states[1])


def simulate(parameters, u, seed=1):
    """Output codes (-1, 0, +1) for an input u in full-scale units."""
    return run(parameters, u, seed).codes


def dc_run(parameters, level, clocks, settle=32, seed=1):
    """A DC input from reset, with the settle clocks dropped."""
    result = run(parameters, np.full(settle + clocks, level), seed)
    return Run(result.codes[settle:], result.x1[settle:], result.x2[settle:])


def dc_mean(parameters, level, clocks, settle=32, seed=1):
    """Triangular-weighted mean of the codes after settle clocks, as the transistor bench reads it."""
    return measure.triangular_mean(dc_run(parameters, level, clocks, settle, seed).codes)
