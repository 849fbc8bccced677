import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from baceld import bitstream

SETTLING = 32
MEASURED = 256

COLUMNS = ["time", "v(vin_level)", "v(vdd)", "v(xmod.p1)", "v(xmod.p2)", "v(xmod.p2d)", "v(xmod.qh)", "v(xmod.ql)",
           "v(xmod.xdac.upq)", "v(xmod.xdac.dnq)", "v(code1)", "v(code0)", "v(cal_done)", "v(rst_n)"]


def main():
    record = bitstream.read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "modulator.dat", COLUMNS)
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"][time > time[-1] / 2]))
    vin = float(record["v(vin_level)"][-1])

    # CONVERSION WINDOW
    done = bitstream.rising_edges(time, record["v(cal_done)"], vdd / 2)
    if done.size == 0:
        sys.exit("cal_done never rose")
    edges = bitstream.rising_edges(time, record["v(xmod.p1)"], vdd / 2)
    edges = edges[edges > done[0]]
    if edges.size < SETTLING + MEASURED + 1:
        sys.exit(f"only {edges.size} clocks after calibration, {SETTLING + MEASURED + 1} needed")
    measured = edges[SETTLING:SETTLING + MEASURED]
    period = float(np.median(np.diff(measured)))

    # BITSTREAM
    # The register moves just after p1 rises, so each code is read half a period later.
    at = measured + period / 2
    codes = bitstream.decode(np.interp(at, time, record["v(code1)"]), np.interp(at, time, record["v(code0)"]), vdd)
    mean = bitstream.triangular_mean(codes)
    print(f"bitstream_mean = {mean:.5f}")
    print(f"mean_error_pct = {abs(mean - vin) * 100:.4f}")
    print(f"codes_plus = {int(np.sum(codes == 1))}")
    print(f"codes_minus = {int(np.sum(codes == -1))}")

    # DAC CODE INSIDE PHASE 2
    p2_rise = bitstream.rising_edges(time, record["v(xmod.p2)"], vdd / 2)
    p2d_fall = bitstream.falling_edges(time, record["v(xmod.p2d)"], vdd / 2)
    starts = [start for start in p2_rise if start > done[0] and np.any(p2d_fall > start)]
    if len(starts) < MEASURED:
        sys.exit(f"only {len(starts)} phase-2 windows after calibration")
    ends = [p2d_fall[p2d_fall > start][0] for start in starts]
    changes = sum(bitstream.changes_inside(time, record[name], vdd / 2, starts, ends)
                  for name in ("v(xmod.xdac.upq)", "v(xmod.xdac.dnq)"))
    print(f"dac_phase2_changes = {changes}")

    # UNDECIDED COMPARATOR SAMPLES
    release = bitstream.rising_edges(time, record["v(rst_n)"], vdd / 2)
    if release.size == 0:
        sys.exit("rst_n never rose")
    captures = bitstream.rising_edges(time, record["v(xmod.p1)"], vdd / 2)
    captures = captures[captures > release[0]]
    comparators = [record["v(xmod.qh)"], record["v(xmod.ql)"]]
    print(f"metastable_count = {bitstream.undecided_at(time, comparators, captures, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.RecordError as error:
        sys.exit(str(error))
