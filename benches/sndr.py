import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baceld import blocks, measure, model, spectrum

POINTS = 16384
RATE = 32e6
OSR = 64
TONE = 50e3             # Hz, so the third harmonic stays in band
AMPLITUDE = 0.5         # -6 dBFS
SETTLE = 512            # clocks dropped ahead of the record
LEVELS_DB = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
SEEDS = (1, 2, 3, 4)


def record(parameters, tone_bin, amplitude, seed):
    # The tone is periodic in the record, so the clocks dropped ahead of it keep it coherent.
    clock = np.arange(SETTLE + POINTS)
    u = amplitude * np.sin(2 * np.pi * tone_bin * clock / POINTS)
    return model.simulate(parameters, u, seed)[SETTLE:]


def filed_sndr(codes, tone_bin, path):
    """SNDR of codes written to a file and read back, so the record's own checks apply."""
    path.write_text("".join(f"{code}\n" for code in codes))
    return spectrum.sndr_db(spectrum.read_record(path, POINTS), tone_bin, OSR, POINTS)


def level_sweep(parameters, tone_bin, levels_db=LEVELS_DB, seed=SEEDS[0]):
    """SNDR at each level. A record that fails its checks fails the sweep."""
    rows = []
    for level_db in levels_db:
        codes = record(parameters, tone_bin, 10 ** (level_db / 20), seed)
        rows.append((level_db, spectrum.sndr_db(codes, tone_bin, OSR, POINTS)))
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sndr"))
    folder.mkdir(parents=True, exist_ok=True)
    parameters = blocks.parameters(folder / "blocks")
    tone_bin = spectrum.coherent_bin(POINTS, RATE, TONE)

    # TONE AT -6 DBFS, EACH NOISE SEED
    # The row takes the lowest, so the figure does not ride on one draw of the noise.
    figures = {}
    for seed in SEEDS:
        codes = record(parameters, tone_bin, AMPLITUDE, seed)
        figures[seed] = filed_sndr(codes, tone_bin, folder / f"codes_seed{seed}.dat")
        if seed == SEEDS[0]:
            power = spectrum.power_spectrum(codes)
    np.savetxt(folder / "spectrum.csv", np.column_stack((np.arange(power.size) * RATE / POINTS, power)),
               delimiter=",", header="frequency_hz,power_fs", comments="")

    # IDEAL LOOP AT THE SAME TONE
    ideal = filed_sndr(record(model.ideal(), tone_bin, AMPLITUDE, SEEDS[0]), tone_bin, folder / "codes_ideal.dat")

    # LEVEL SWEEP
    rows = level_sweep(parameters, tone_bin)
    np.savetxt(folder / "levels.csv", np.array(rows), delimiter=",", header="level_dbfs,sndr_db", comments="")

    print(f"model: tone at bin {tone_bin} of {POINTS} ({tone_bin * RATE / POINTS / 1e3:.2f} kHz), -6 dBFS, "
          f"Hann window, band of {POINTS // (2 * OSR)} bins, {SETTLE} clocks dropped")
    print(f"model: ideal loop (plan ratios, ideal amplifiers, no noise) at the same tone {ideal:.2f} dB")
    for seed, figure in figures.items():
        print(f"model: SNDR with noise seed {seed} {figure:.2f} dB, with both noise estimates")
    for level_db, figure in rows:
        print(f"model: SNDR at {level_db} dBFS {figure:.1f} dB (seed {SEEDS[0]})")
    print(f"sndr_db = {measure.lowest(list(figures.values())):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError) as error:
        sys.exit(f"sndr: {error}")
