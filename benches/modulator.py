import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baceld import blocks, measure, model

DECK = ROOT / "benches" / "modulator.sp"
SETTLING = 32
MEASURED = 256
STATES = ("x1_rms_mv", "x1_peak_mv", "x2_rms_mv", "x2_peak_mv")


def transistor_run(folder, vin):
    """The whole modulator from its supply ramp, then the figures of modulator_post.py."""
    text = blocks.compose(DECK)
    text, count = re.subn(r"^\.param vin=\S+$", f".param vin={vin}", text, flags=re.M)
    if count != 1:
        sys.exit("modulator: the deck has no single .param vin line")
    (folder / "modulator.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "modulator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"modulator: ngspice failed, see {folder / 'modulator.log'}")

    post = subprocess.run([sys.executable, str(ROOT / "benches" / "modulator_post.py")], capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    sys.stdout.write(post.stdout)
    if post.returncode != 0:
        sys.exit(f"modulator: {post.stderr.strip()}")
    return {name: blocks.figure(post.stdout, name, "modulator_post") for name in ("bitstream_mean",) + STATES}


def model_states(run):
    x1_rms, x1_peak = measure.rms_and_peak(run.x1)
    x2_rms, x2_peak = measure.rms_and_peak(run.x2)
    return dict(zip(STATES, np.array([x1_rms, x1_peak, x2_rms, x2_peak]) * 1e3))


def state_error_pct(model_figures, transistor_figures):
    """Largest difference of the states' rms and peak, in % of the transistors' figure."""
    return max(measure.relative_error_pct(model_figures[name], transistor_figures[name]) for name in STATES)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/modulator"))
    folder.mkdir(parents=True, exist_ok=True)
    vin = float(os.environ.get("SIGNOFF_VIN", "0.5"))
    transistors = transistor_run(folder, vin)

    # A row that reads no model figure sets model = 0, so the block simulations are not run for it.
    if float(os.environ.get("SIGNOFF_MODEL", "1")) == 0:
        print("model: not run (model = 0)")
        return

    # MODEL AT THE SAME INPUT
    # The model's integrators start from reset, as the transistors' do when calibration ends, and its
    # mean and states are read over the same clocks.
    parameters = blocks.parameters(folder / "blocks")
    run = model.dc_run(parameters, vin, MEASURED, settle=SETTLING)
    mean = measure.triangular_mean(run.codes)
    print(f"model: bitstream mean {mean:.5f} at {vin} FS, with both noise estimates")
    print(f"model_error_pct = {measure.error_pct_fs(mean, transistors['bitstream_mean']):.4f}")

    # STATES
    states = model_states(run)
    for name in STATES:
        print(f"model_{name} = {states[name]:.3f}")
    print(f"state_error_pct = {state_error_pct(states, transistors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, ValueError) as error:
        sys.exit(f"modulator: {error}")
