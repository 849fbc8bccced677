import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from baceld import measure
from baceld.model import Integrator, Parameters, REFERENCE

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


def capacitors(folder):
    cells = netlist_text()
    deck = ["capacitors of the loop at the corner"]
    deck += [f".include {os.environ['SIGNOFF_HEADER']}"]
    for index, (key, (cell, name)) in enumerate(CAPACITORS.items()):
        words = instance(cells, cell, name)
        sizes = {}
        for word in words[3:]:
            if "=" in word:
                label, value = word.split("=", 1)
                sizes[label.lower()] = value
        if words[3].lower() != "sky130_fd_pr__cap_mim_m3_1" or "w" not in sizes or "l" not in sizes:
            raise BlockError(f"{cell} {name} is not a MIM capacitor with w and l")
        deck.append(f"v{key} node{index} 0 dc 0 ac 1")
        deck.append(f"x{key} node{index} 0 sky130_fd_pr__cap_mim_m3_1 w={sizes['w']} l={sizes['l']} mf=1 m=1")
    deck += [".ac lin 1 1meg 1meg", ".control", "run"]
    deck += [f"let {key}_f = abs(imag(i(v{key})))/(2*pi*1meg)" for key in CAPACITORS]
    deck += [f"print {key}_f" for key in CAPACITORS]
    deck += [".endc", ".end"]
    output = run(folder, "capacitors", "\n".join(deck) + "\n")
    values = {key: figure(output, f"{key}_f", "capacitors") for key in CAPACITORS}

    for key, (cell, name) in WIRES.items():
        words = instance(cells, cell, name)
        values[key] = float(words[3].lower().replace("f", "e-15"))
    for key, value in values.items():
        if not 0 < value < 1e-11:
            raise BlockError(f"capacitor {key} reads {value:g} F")
    return values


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


def ota_transfer(folder):
    """Differential input against output of OTA1 from the DC gain bench, input offset removed."""
    output = run(folder, "ota_gain", compose(BENCHES / "ota_gain.sp", after_control=LEVELS))
    minimum = figure(output, "min_gain_db", "ota_gain")
    pairs = [(float(a), float(b)) for a, b in re.findall(rf"^level ({NUMBER}) ({NUMBER})\s*$", output, re.M)]
    if len(pairs) < 100:
        raise BlockError(f"ota_gain printed {len(pairs)} levels")
    out, into = np.array(pairs[1:]).T
    if np.any(np.diff(out) <= 0) or np.any(np.diff(into) <= 0):
        raise BlockError("ota_gain levels do not rise")
    into = into - np.interp(0.0, out, into)
    return out, into, minimum


# SETTLING
STEPS = "echo steps $&base_a $&out_a $&input_a $&reference_a $&base_b $&out_b $&input_b $&reference_b"


def settling(folder, parameters):
    """Fraction of a step of integrator 1 left at the end of phase 2, beyond what finite gain explains.

    The settling bench reads two large steps of the first integrator. The model's own static step from the
    same start, input and code is the reference, so the gain error is not counted twice."""
    output = run(folder, "settling", compose(BENCHES / "settling.sp", after_control=STEPS))
    error = figure(output, "error_pct", "settling")
    found = re.findall(rf"^steps((?: {NUMBER}){{8}})\s*$", output, re.M)
    if len(found) != 1:
        raise BlockError(f"settling printed {len(found)} step lines")
    values = [float(word) for word in found[0].split()]
    p = parameters
    first = Integrator(p.ci1, p.cs1 + p.cd1, p.cp1, p.ota_output, p.ota_input)
    left = []
    for (base, out, level, reference), code in zip((values[:4], values[4:]), (-1, 1)):
        static = first.step(base, p.cs1 * level - p.cd1 * reference * code)
        left.append(1 - (out - base) / (static - base))
    return float(np.mean(left)), error


# TRIMMED OFFSETS
def trip_points(folder):
    """Trip points of both comparators at the codes their own search found, at the comparator inputs."""
    work = Path(folder) / "calibration"
    output = run(folder, "calibration", compose(BENCHES / "calibration.sp", before_control="set residual_only"))
    found = {}
    for line in (work / "found.dat").read_text().splitlines() if (work / "found.dat").is_file() else []:
        words = line.split()
        if len(words) == 3 and words[0] == "found":
            found[words[1]] = int(round(float(words[2])))
    if set(found) != {"high", "low"}:
        raise BlockError(f"calibration left no codes, see {work}")
    trips = measure.read_trips(work / "trips.dat")
    result = {}
    for name in ("high", "low"):
        if found[name] not in trips[name]:
            raise BlockError(f"calibration has no trip point of comparator {name} at code {found[name]}")
        result[name] = trips[name][found[name]]
    if "calibration:" in output:
        raise BlockError("calibration reported a failure: " + output.split("calibration:", 1)[1].splitlines()[0])
    return result, found


# ADDER AT THE COMPARATOR INPUTS
def adder_gain(folder):
    """Volts at the comparator inputs for each volt of u, from the adder bench's 0.1 V input step."""
    output = run(folder, "adder", compose(BENCHES / "adder.sp"))
    found = re.findall(rf"^high copy cycles 0 to 6:((?: {NUMBER}){{7}}) V\s*$", output, re.M)
    if len(found) != 1:
        raise BlockError(f"adder printed {len(found)} lines of the high copy")
    levels = [float(word) for word in found[0].split()]
    return (levels[2] - levels[1]) / 0.1


# NOISE
def noise(folder):
    output = run(folder, "noise", compose(BENCHES / "noise.sp"))
    return figure(output, "sample_noise_uv", "noise") * 1e-6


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
    attenuation = adder_gain(folder) / (adder["u"] / sum(adder.values()))
    if not 0.5 < attenuation <= 1.0:
        raise BlockError(f"adder attenuation reads {attenuation:.3f}")
    p.trip_high = trips["high"] / attenuation
    p.trip_low = trips["low"] / attenuation
    p.noise_rms = noise(folder)

    c = p.coefficients()
    report(f"model: k1 {c['k1']:.4f}, k2 {c['k2']:.4f}, dac {c['dac']:.4f}, b1 {c['b1']:.4f}, b2 {c['b2']:.4f}, "
           f"kf {c['kf']:.4f}, threshold {c['threshold']:.4f} (full-scale units, from the netlist's capacitors)")
    report(f"model: OTA gain at least {minimum:.1f} dB over +-0.5 V, settling left {p.settling_error * 100:.3f} % "
           f"beyond finite gain (bench error {settling_pct:.3f} %)")
    report(f"model: trimmed trip points {p.trip_high * 1e3:.3f} mV and {p.trip_low * 1e3:.3f} mV at codes "
           f"{codes['high']} and {codes['low']}, adder attenuation {attenuation:.3f}")
    report(f"model: input-referred thermal noise {p.noise_rms * 1e6:.1f} uV rms per sample "
           f"(estimate from .noise, no periodic noise analysis)")
    return p
