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
SEED = 1


def record(parameters, tone_bin, amplitude):
    # The tone is periodic in the record, so the clocks dropped ahead of it keep it coherent.
    clock = np.arange(SETTLE + POINTS)
    u = amplitude * np.sin(2 * np.pi * tone_bin * clock / POINTS)
    return model.simulate(parameters, u, SEED)[SETTLE:]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sndr"))
    folder.mkdir(parents=True, exist_ok=True)
    parameters = blocks.parameters(folder / "blocks")
    tone_bin = spectrum.coherent_bin(POINTS, RATE, TONE)

    # TONE AT -6 DBFS
    # The codes go through a file and are read back, so the record's own checks apply.
    path = folder / "codes.dat"
    path.write_text("".join(f"{code}\n" for code in record(parameters, tone_bin, AMPLITUDE)))
    codes = spectrum.read_record(path, POINTS)
    sndr = spectrum.sndr_db(codes, tone_bin, OSR)
    power = spectrum.power_spectrum(codes)
    np.savetxt(folder / "spectrum.csv", np.column_stack((np.arange(power.size) * RATE / POINTS, power)),
               delimiter=",", header="frequency_hz,power_fs", comments="")

    # LEVEL SWEEP
    # Levels that overload the loop are kept in the table with no figure.
    rows = []
    for level_db in LEVELS_DB:
        amplitude = 10 ** (level_db / 20)
        try:
            figure = spectrum.sndr_db(record(parameters, tone_bin, amplitude), tone_bin, OSR)
        except measure.RecordError:
            figure = float("nan")
        rows.append((level_db, figure))
    np.savetxt(folder / "levels.csv", np.array(rows), delimiter=",", header="level_dbfs,sndr_db", comments="")

    print(f"model: tone at bin {tone_bin} of {POINTS} ({tone_bin * RATE / POINTS / 1e3:.2f} kHz), -6 dBFS, "
          f"Hann window, band of {POINTS // (2 * OSR)} bins")
    print(f"model: SNDR includes the thermal noise estimate; ideal SQNR of the linear model "
          f"{spectrum.sqnr_limit(AMPLITUDE, OSR):.1f} dB")
    for level_db, figure in rows:
        print(f"model: SNDR at {level_db} dBFS {figure:.1f} dB")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, measure.RecordError) as error:
        sys.exit(f"sndr: {error}")
