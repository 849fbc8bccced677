import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from baceld import measure
from baceld.model import Integrator, Parameters, SWING

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(RuntimeError):
    pass


# RUNNING A DECK
def compose(deck, before_control="", after_control=""):
    """A bench deck made runnable here: its title, the corner's header and netlist, then its body."""
    lines = Path(deck).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    if after_control:
        if "\n.endc" not in body:
            raise BlockError(f"{deck} has no .endc")
        head, tail = body.rsplit("\n.endc", 1)
        body = f"{head}\n{after_control}\n.endc{tail}"
    if before_control:
        body = body.replace("\n.control\n", f"\n.control\n{before_control}\n", 1)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def run(folder, name, text):
    """Runs one deck in its own folder and returns what it printed."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockError(f"ngspice failed on {name}, see {work / (name + '.log')}")
    return output


def figure(output, name, deck):
    """Value of a 'name = value' line, which ngspice's print and the benches' echo both give."""
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise BlockError(f"{deck} printed {len(found)} values of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise BlockError(f"{deck} printed {name} = {found[0]}")
    return value


# CAPACITORS
# Each capacitor of the loop is found by its instance in the netlist and simulated alone at the corner,
# so the kit's area and fringe terms and the corner's cap skew are all in its value.
CAPACITORS = {
    "cs1": ("integrator1_network", "xcs_p"),
    "ci1": ("integrator1_network", "xci_p"),
    "cs2": ("integrator2_network", "xcs_p"),
    "ci2": ("integrator2_network", "xci_p"),
    "cd1": ("dac", "xc1"),
    "u": ("adder", "xchup"),
    "x1": ("adder", "xchx1p"),
    "x2": ("adder", "xchx2p"),
    "kf": ("adder", "xchkp"),
    "threshold": ("adder", "xchtp"),
}
WIRES = {"cp1": ("integrator1_network", "cw_sump"), "cp2": ("integrator2_network", "cw_sump")}


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I):
        cells[match.group(1).lower()] = match.group(2)
    return cells


def netlist_text():
    parts = [Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    parts += [(ROOT / "spice" / name).read_text() for name in ("integrator1.sp", "integrator2.sp")]
    return subcircuits("\n".join(parts))


def instance(cells, cell, name):
    if cell not in cells:
        raise BlockError(f"the netlist has no subcircuit {cell}")
    for line in cells[cell].splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            return words
    raise BlockError(f"{cell} has no instance {name}")


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE value such as 10f, 0.2p or 1.5e-14. Letters after the scale factor are ignored, as in SPICE."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def mim_size(words):
    """Width and length of a MIM capacitor instance, as written in the netlist."""
    sizes = {}
    for word in words[3:]:
        if "=" in word:
            label, value = word.split("=", 1)
            sizes[label.lower()] = value
    if len(words) < 4 or words[3].lower() != "sky130_fd_pr__cap_mim_m3_1" or "w" not in sizes or "l" not in sizes:
        raise BlockError(f"{words[0]} is not a MIM capacitor with w and l")
    return sizes["w"], sizes["l"]


def wire_capacitance(words):
    if len(words) != 4 or not words[0].lower().startswith("c"):
        raise BlockError(f"{' '.join(words)} is not a plain capacitor")
    return spice_number(words[3])


def checked_capacitors(values):
    for key, value in values.items():
        if not 0 < value < 1e-11:
            raise BlockError(f"capacitor {key} reads {value:g} F")
    return values


def read_capacitors(output):
    """Capacitances printed by the capacitor deck, in farads."""
    return checked_capacitors({key: figure(output, f"{key}_f", "capacitors") for key in CAPACITORS})


def capacitors(folder):
    cells = netlist_text()
    deck = ["capacitors of the loop at the corner"]
    deck += [f".include {os.environ['SIGNOFF_HEADER']}"]
    for index, (key, (cell, name)) in enumerate(CAPACITORS.items()):
        width, length = mim_size(instance(cells, cell, name))
        deck.append(f"v{key} node{index} 0 dc 0 ac 1")
        deck.append(f"x{key} node{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length} mf=1 m=1")
    deck += [".ac lin 1 1meg 1meg", ".control", "run"]
    deck += [f"let {key}_f = abs(imag(i(v{key})))/(2*pi*1meg)" for key in CAPACITORS]
    deck += [f"print {key}_f" for key in CAPACITORS]
    deck += [".endc", ".end"]
    values = read_capacitors(run(folder, "capacitors", "\n".join(deck) + "\n"))
    wires = {key: wire_capacitance(instance(cells, cell, name)) for key, (cell, name) in WIRES.items()}
    return values | checked_capacitors(wires)


# OTA STATIC TRANSFER
LEVELS = """
let k = 0
while k < levels
  let level_out = out_level[k]
  let level_in = in_level[k]
  echo level $&level_out $&level_in
  let k = k + 1
end
"""


def rising_span(out):
    """First and last index of the run around zero in which the output rises."""
    rising = np.diff(out) > 0
    centre = int(np.argmin(np.abs(out)))
    first = centre
    while first > 0 and rising[first - 1]:
        first -= 1
    last = centre
    while last < len(out) - 1 and rising[last]:
        last += 1
    return first, last


def read_ota_transfer(output):
    """Differential output and input levels of OTA1, input offset removed, and the bench's lowest gain.

    The first level is held while the common-mode loop settles and is left out. Past the range the
    amplifier can fall short of its level, so the table ends where the output stops rising. It must still
    run past the +-0.5 V range, so the model meets the gain collapse in the table and never extrapolates.
    Where the gain is high the input moves by a few microvolts a level and may dip in the bench's noise,
    which the model's charge balance tolerates (the Integrator checks it)."""
    minimum = figure(output, "min_gain_db", "ota_gain")
    # The operating-point listing also prints the bench's node 'level', with a single value.
    lines = re.findall(r"^level\s+\S+\s+\S+\s*$", output, re.M)
    pairs = [(float(a), float(b)) for a, b in re.findall(rf"^level ({NUMBER}) ({NUMBER})\s*$", output, re.M)]
    if len(pairs) != len(lines):
        raise BlockError(f"ota_gain printed {len(lines) - len(pairs)} garbled levels")
    if len(pairs) < 100:
        raise BlockError(f"ota_gain printed {len(pairs)} levels")
    out, into = np.array(pairs[1:]).T
    first, last = rising_span(out)
    out, into = out[first:last + 1], into[first:last + 1]
    if out[0] > -SWING or out[-1] < SWING:
        raise BlockError(f"ota_gain levels rise only from {out[0]:.3f} V to {out[-1]:.3f} V, inside the range "
                         f"of +-{SWING} V")
    if into[-1] <= into[0]:
        raise BlockError("ota_gain input does not rise across the levels")
    into = into - np.interp(0.0, out, into)
    return out, into, minimum


def ota_transfer(folder):
    return read_ota_transfer(run(folder, "ota_gain", compose(BENCHES / "ota_gain.sp", after_control=LEVELS)))


# SETTLING
STEPS = "echo steps $&base_a $&out_a $&input_a $&reference_a $&base_b $&out_b $&input_b $&reference_b"


def read_steps(output):
    """The settling bench's error and its two steps, each as start, end, input and reference."""
    error = figure(output, "error_pct", "settling")
    found = re.findall(rf"^steps((?: {NUMBER}){{8}})\s*$", output, re.M)
    if len(found) != 1:
        raise BlockError(f"settling printed {len(found)} step lines")
    values = [float(word) for word in found[0].split()]
    return (values[:4], values[4:]), error


def settling_left(steps, parameters):
    """Fraction of a step of integrator 1 left at the end of phase 2, beyond what finite gain explains.

    The model's own static step from the same start, input and code is the reference, so the gain error is
    not counted twice. The bench's first step has code -1 and its second +1."""
    p = parameters
    first = Integrator(p.ci1, p.cs1 + p.cd1, p.cp1, p.ota_output, p.ota_input)
    left = []
    for (base, out, level, reference), code in zip(steps, (-1, 1)):
        static = first.step(base, p.cs1 * level - p.cd1 * reference * code)
        if abs(static - base) < 1e-3:
            raise BlockError(f"settling step from {base:.4f} V is too small to read")
        left.append(1 - (out - base) / (static - base))
    return float(np.mean(left))


def settling(folder, parameters):
    steps, error = read_steps(run(folder, "settling", compose(BENCHES / "settling.sp", after_control=STEPS)))
    return settling_left(steps, parameters), error


# TRIMMED OFFSETS
def read_found(text):
    """Codes that the search ended on, from lines 'found high 16' and 'found low 15'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "found":
            try:
                found[words[1]] = int(round(float(words[2])))
            except ValueError:
                raise BlockError(f"calibration found.dat is garbled: {line[:60]!r}") from None
    if set(found) != {"high", "low"} or not all(0 <= code <= 31 for code in found.values()):
        raise BlockError(f"calibration left no pair of codes: {text[:80]!r}")
    return found


def trips_at(trips, found):
    result = {}
    for name in ("high", "low"):
        if found[name] not in trips[name]:
            raise BlockError(f"calibration has no trip point of comparator {name} at code {found[name]}")
        result[name] = trips[name][found[name]]
    return result


def trip_points(folder):
    """Trip points of both comparators at the codes their own search found, at the comparator inputs."""
    work = Path(folder) / "calibration"
    output = run(folder, "calibration", compose(BENCHES / "calibration.sp", before_control="set residual_only"))
    if "calibration:" in output:
        raise BlockError("calibration reported a failure: " + output.split("calibration:", 1)[1].splitlines()[0])
    if not (work / "found.dat").is_file():
        raise BlockError(f"calibration left no found.dat, see {work}")
    found = read_found((work / "found.dat").read_text())
    return trips_at(measure.read_trips(work / "trips.dat"), found), found


# ADDER AT THE COMPARATOR INPUTS
def adder_attenuation(output, adder):
    """Gain of the adder against the charge-weighted sum, from the bench's 0.1 V input step.

    The step is on u alone, so the ideal gain is Cu over the copy's total capacitance."""
    found = re.findall(rf"^high copy cycles 0 to 6:((?: {NUMBER}){{7}}) V\s*$", output, re.M)
    if len(found) != 1:
        raise BlockError(f"adder printed {len(found)} lines of the high copy")
    levels = [float(word) for word in found[0].split()]
    attenuation = (levels[2] - levels[1]) / 0.1 / (adder["u"] / sum(adder.values()))
    if not 0.5 < attenuation <= 1.0:
        raise BlockError(f"adder attenuation reads {attenuation:.3f}")
    return attenuation


def refer_trips(trips, attenuation):
    """Trip points at the comparator inputs referred back to the charge-weighted sum that the model compares."""
    return {name: volts / attenuation for name, volts in trips.items()}


# NOISE
def read_noise(output):
    """White noise per sample and OTA1's in-band noise, both input-referred, in volts rms."""
    terms = []
    for name in ("sample_noise_uv", "ota_inband_noise_uv"):
        value = figure(output, name, "noise")
        if not 0 < value < 1e4:
            raise BlockError(f"noise printed {name} = {value:g}")
        terms.append(value * 1e-6)
    return tuple(terms)


def noise(folder):
    return read_noise(run(folder, "noise", compose(BENCHES / "noise.sp")))


# ALL OF THEM
def parameters(folder, report=print):
    folder = Path(folder)
    caps = capacitors(folder)
    adder = {key: caps[key] for key in ("u", "x1", "x2", "kf", "threshold")}
    out, into, minimum = ota_transfer(folder)
    p = Parameters(cs1=caps["cs1"], ci1=caps["ci1"], cd1=caps["cd1"], cp1=caps["cp1"],
                   cs2=caps["cs2"], ci2=caps["ci2"], cp2=caps["cp2"], adder=adder,
                   ota_output=out, ota_input=into)
    p.settling_error, settling_pct = settling(folder, p)

    # Trip points are read at the comparator inputs, behind the adder's attenuation, and the model
    # compares them with the charge-weighted sum of the left plates.
    trips, codes = trip_points(folder)
    attenuation = adder_attenuation(run(folder, "adder", compose(BENCHES / "adder.sp")), adder)
    referred = refer_trips(trips, attenuation)
    p.trip_high, p.trip_low = referred["high"], referred["low"]
    p.noise_rms, p.inband_noise_rms = noise(folder)

    c = p.coefficients()
    report(f"model: k1 {c['k1']:.4f}, k2 {c['k2']:.4f}, dac {c['dac']:.4f}, b1 {c['b1']:.4f}, b2 {c['b2']:.4f}, "
           f"kf {c['kf']:.4f}, threshold {c['threshold']:.4f} (full-scale units, from the netlist's capacitors)")
    report(f"model: OTA gain at least {minimum:.1f} dB over +-0.5 V, transfer from {out[0]:.3f} V to {out[-1]:.3f} V, "
           f"settling left {p.settling_error * 100:.3f} % beyond finite gain (bench error {settling_pct:.3f} %)")
    report(f"model: trimmed trip points {p.trip_high * 1e3:.3f} mV and {p.trip_low * 1e3:.3f} mV at codes "
           f"{codes['high']} and {codes['low']}, adder attenuation {attenuation:.3f}")
    report(f"model: white noise {p.noise_rms * 1e6:.1f} uV rms per sample, estimate from frozen-phase .noise "
           f"(no periodic noise analysis)")
    report(f"model: OTA1 noise {p.inband_noise_rms * 1e6:.1f} uV rms from 100 Hz to 250 kHz, estimate from "
           f".noise with flicker, added in band as it is")
    return p
