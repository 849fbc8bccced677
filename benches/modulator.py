import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baceld import blocks, measure, model

DECK = ROOT / "benches" / "modulator.sp"
SETTLING = 32
MEASURED = 256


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
    found = re.findall(r"^bitstream_mean = (\S+)$", post.stdout, re.M)
    if len(found) != 1:
        sys.exit("modulator: the post script printed no single bitstream mean")
    return float(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/modulator"))
    folder.mkdir(parents=True, exist_ok=True)
    vin = float(os.environ.get("SIGNOFF_VIN", "0.5"))
    transistors = transistor_run(folder, vin)

    # MODEL AT THE SAME INPUT
    # The model's integrators start from reset, as the transistors' do when calibration ends, and its
    # mean is read over the same clocks with the same weights.
    parameters = blocks.parameters(folder / "blocks")
    mean = model.dc_mean(parameters, vin, MEASURED, settle=SETTLING)
    print(f"model: bitstream mean {mean:.5f} at {vin} FS, with the thermal noise estimate")
    print(f"model_error_pct = {measure.error_pct_fs(mean, transistors):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, measure.RecordError) as error:
        sys.exit(f"modulator: {error}")
