import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
PLOTS = ("spectrum", "levels", "offsets", "transfer")
SIZE = (6.0, 3.4)
DPI = 100


def fail(message):
    sys.exit(f"plots: {message}")


def figure_of(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        return None
    return float(found[0])


def corner_folders(bench_folder):
    folders = {}
    for corner in CORNERS:
        folder = bench_folder / corner
        if not (folder / "command.log").is_file():
            fail(f"no run of {bench_folder.name} at {corner} in {bench_folder}")
        folders[corner] = folder
    return folders


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# MODEL SPECTRUM AT THE WORST CORNER
def spectrum(sndr_folder):
    folders = corner_folders(sndr_folder)
    figures = {corner: figure_of((folder / "command.log").read_text(), "sndr_db") for corner, folder in folders.items()}
    if None in figures.values():
        fail("an sndr run printed no sndr_db")
    worst = min(figures, key=figures.get)
    data = np.loadtxt(folders[worst] / "spectrum.csv", delimiter=",", skiprows=1)
    frequency, power = data[1:, 0], data[1:, 1]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, 10 * np.log10(np.maximum(power, 1e-20)), linewidth=0.6)
    axes.axvline(250e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_title(f"Model output at -6 dBFS, {worst}: SNDR {figures[worst]:.1f} dB (16384 points, Hann)", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "sndr_spectrum.png")
    return worst


# SNDR AGAINST INPUT LEVEL
def levels(sndr_folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folder in corner_folders(sndr_folder).items():
        data = np.loadtxt(folder / "levels.csv", delimiter=",", skiprows=1)
        axes.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label=corner)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against input level, 48.8 kHz tone, block parameters of each corner", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, "sndr_levels.png")


# DC TRANSFER ON TRANSISTORS
def transfer(modulator_folder):
    points = []
    for log in sorted(modulator_folder.glob("tt*/command.log")):
        text = log.read_text()
        mean = figure_of(text, "bitstream_mean")
        error = figure_of(text, "model_error_pct")
        model = re.findall(r"^model: bitstream mean (\S+) at (\S+) FS", text, re.M)
        if mean is None or error is None or len(model) != 1:
            fail(f"{log} lacks the bitstream mean or the model's")
        points.append((float(model[0][1]), mean, float(model[0][0])))
    if len(points) < 5:
        fail(f"only {len(points)} DC levels in {modulator_folder}; run make transfer")
    vin, mean, model = np.array(sorted(points)).T
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    top.plot(vin, mean, marker="o", label="transistors")
    top.plot(vin, model, marker="x", linestyle="none", label="model")
    top.set_ylabel("Bitstream mean (FS)")
    top.set_title("DC transfer at tt, 256 clocks, triangular weights", fontsize=9)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    bottom.plot(vin, (mean - vin) * 100, marker="o", label="transistors against VIN")
    bottom.plot(vin, (model - mean) * 100, marker="x", label="model against transistors")
    bottom.set_xlabel("VIN (FS)")
    bottom.set_ylabel("Error (% FS)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(fontsize=8)
    save(figure, "dc_transfer.png")


# OFFSETS BEFORE AND AFTER TRIM
def offsets(calibration_folder):
    raw, residual = [], []
    for log in sorted(calibration_folder.rglob("*.log")):
        text = log.read_text(errors="replace")
        for name in ("high", "low"):
            before = figure_of(text, f"raw_{name}_mv")
            after = figure_of(text, f"residual_{name}_mv")
            if before is not None and after is not None:
                raw.append(before)
                residual.append(after)
    if len(raw) < 16:
        fail(f"only {len(raw)} comparator offsets in {calibration_folder}")
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(-8, 8.5, 0.5)
    axes.hist(raw, bins=bins, alpha=0.6, label=f"before trim ({len(raw)} comparators)")
    axes.hist(residual, bins=bins, alpha=0.8, label="after trim")
    axes.axvline(-3, color="grey", linestyle="--", linewidth=0.8, label="residual_offset limit")
    axes.axvline(3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Comparator offset (mV)")
    axes.set_ylabel("Comparators")
    axes.set_title("Offsets over the mismatch set, 8 samples at each of four corners, extracted quantizer", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, "offsets.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/baceld/spec"),
                        help="folder of the sign-off run's benches")
    parser.add_argument("--transfer", default=str(ROOT / "build/signoff/baceld.sim.modulator/spec/modulator"),
                        help="folder of the make transfer runs")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    chosen = arguments.plots or list(PLOTS)
    unknown = set(chosen) - set(PLOTS)
    if unknown:
        fail(f"no plot named {', '.join(sorted(unknown))}")
    if "spectrum" in chosen:
        spectrum(runs / "sndr")
    if "levels" in chosen:
        levels(runs / "sndr")
    if "offsets" in chosen:
        offsets(runs / "calibration")
    if "transfer" in chosen:
        transfer(Path(arguments.transfer))


if __name__ == "__main__":
    main()
