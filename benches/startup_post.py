import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from baceld import measure

BAND = 0.010        # V, settled band around the final level
TAIL = 32           # clocks that give the final level
TAIL_SPREAD = 0.005 # V, largest spread of the tail that still counts as final

COLUMNS = ["time", "v(vdd)", "v(xmod.p1)", "v(xmod.vcmi)"]


def vcmi_figures(record):
    """Start-up of vcmi: its final level, peak and settling time after the supply ramp."""
    time = record["time"]
    vdd = record["v(vdd)"]
    level = float(np.median(vdd[time > time[-1] / 2]))
    ramp_end = measure.first_edge(time, vdd, 0.999 * level, "vdd")

    # VCMI AT THE END OF EACH PHASE 1
    # This is the level that the reset and phase-1 switches leave on the summing-node plates.
    p1_rises = measure.rising_edges(time, record["v(xmod.p1)"], level / 2)
    p1_falls = measure.falling_edges(time, record["v(xmod.p1)"], level / 2)
    p1_rises = p1_rises[(p1_rises > ramp_end) & (p1_rises < p1_falls.max())]
    instants = measure.phase_ends(p1_rises, p1_falls) - 0.2e-9
    vcmi = measure.samples_at(time, record["v(xmod.vcmi)"], instants)

    final = measure.final_level(vcmi, TAIL, TAIL_SPREAD)
    settled = measure.settled_from(instants, vcmi, final, BAND)
    return {
        "vcmi_final_v": final,
        "vcmi_peak_v": float(vcmi.max()),
        "vcmi_settle_us": (settled - ramp_end) * 1e6,
    }


def main():
    record = measure.read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat", COLUMNS)
    figures = vcmi_figures(record)
    print(f"vcmi_final_v = {figures['vcmi_final_v']:.4f}")
    print(f"vcmi_peak_v = {figures['vcmi_peak_v']:.4f}")
    print(f"vcmi_settle_us = {figures['vcmi_settle_us']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
