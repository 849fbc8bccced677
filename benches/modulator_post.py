import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from baceld import measure

SETTLING = 32
MEASURED = 256
COMMON_MODE_CLOCKS = 64     # last clocks of the window, over 200 clocks into conversion

COLUMNS = ["time", "v(vin_level)", "v(vdd)", "v(xmod.p1)", "v(xmod.p2)", "v(xmod.p2d)", "v(xmod.qh)", "v(xmod.ql)",
           "v(xmod.xdac.upq)", "v(xmod.xdac.dnq)", "v(code1)", "v(code0)", "v(cal_done)", "v(rst_n)",
           "summing_cm", "state_x1", "state_x2", "supply_energy"]


def main():
    record = measure.read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "modulator.dat", COLUMNS)
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"][time > time[-1] / 2]))
    vin = float(record["v(vin_level)"][-1])

    # CONVERSION WINDOW
    done = measure.first_edge(time, record["v(cal_done)"], vdd / 2, "cal_done")
    p1_edges = measure.rising_edges(time, record["v(xmod.p1)"], vdd / 2)
    window = measure.conversion_window(p1_edges[p1_edges > done], SETTLING, MEASURED)
    period = measure.clock_period(window)

    # BITSTREAM
    codes = measure.read_codes(time, record["v(code1)"], record["v(code0)"], window, vdd)
    mean = measure.triangular_mean(codes)
    print(f"bitstream_mean = {mean:.5f}")
    print(f"mean_error_pct = {measure.error_pct_fs(mean, vin):.4f}")
    print(f"codes_plus = {int(np.sum(codes == 1))}")
    print(f"codes_minus = {int(np.sum(codes == -1))}")

    # POWER
    finish = window[-1] + period
    power = measure.average_power(time, record["supply_energy"], window[0], finish)
    print(f"power_mw = {power * 1e3:.4f}")

    # SUMMING-NODE COMMON MODE
    # Read at the end of phase 2, where integrator 1 has settled onto its summing nodes.
    p2_falls = measure.falling_edges(time, record["v(xmod.p2)"], vdd / 2)
    p2_falls = p2_falls[(p2_falls > window[0]) & (p2_falls < finish)][-COMMON_MODE_CLOCKS:]
    if p2_falls.size < COMMON_MODE_CLOCKS:
        sys.exit(f"only {p2_falls.size} phase-2 ends in the window")
    offsets = measure.samples_at(time, record["summing_cm"], p2_falls - 0.2e-9)
    print(f"summing_cm_offset_mv = {abs(float(np.mean(offsets))) * 1e3:.3f}")

    # INTEGRATOR STATES
    # Read just before p1 falls, which is where the adder's copies stop sampling the integrator outputs.
    p1_falls = measure.falling_edges(time, record["v(xmod.p1)"], vdd / 2)
    instants = measure.phase_ends(window, p1_falls) - 0.2e-9
    for name in ("x1", "x2"):
        rms, peak = measure.rms_and_peak(measure.samples_at(time, record[f"state_{name}"], instants))
        print(f"{name}_rms_mv = {rms * 1e3:.3f}")
        print(f"{name}_peak_mv = {peak * 1e3:.3f}")

    # DAC CODE INSIDE PHASE 2
    p2_rise = measure.rising_edges(time, record["v(xmod.p2)"], vdd / 2)
    p2d_fall = measure.falling_edges(time, record["v(xmod.p2d)"], vdd / 2)
    starts = [start for start in p2_rise if start > done and np.any(p2d_fall > start)]
    if len(starts) < MEASURED:
        sys.exit(f"only {len(starts)} phase-2 windows after calibration")
    ends = [p2d_fall[p2d_fall > start][0] for start in starts]
    changes = sum(measure.changes_inside(time, record[name], vdd / 2, starts, ends)
                  for name in ("v(xmod.xdac.upq)", "v(xmod.xdac.dnq)"))
    print(f"dac_phase2_changes = {changes}")

    # UNDECIDED COMPARATOR SAMPLES
    release = measure.first_edge(time, record["v(rst_n)"], vdd / 2, "rst_n")
    captures = p1_edges[p1_edges > release]
    comparators = [record["v(xmod.qh)"], record["v(xmod.ql)"]]
    print(f"metastable_count = {measure.undecided_at(time, comparators, captures, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
