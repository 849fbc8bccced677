import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from baceld import bitstream

COLUMNS = ["time", "v(p1)", "v(rst_n)", "v(cal_done)", "v(qh)", "v(ql)", "v(vdd)"]


def main():
    record = bitstream.read_record(Path(os.environ.get("SIGNOFF_DIR", ".")) / "calibration.dat", COLUMNS)
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"]))

    release = bitstream.rising_edges(time, record["v(rst_n)"], vdd / 2)
    done = bitstream.rising_edges(time, record["v(cal_done)"], vdd / 2)
    if release.size == 0:
        sys.exit("rst_n never rose")
    if done.size == 0:
        sys.exit("cal_done never rose")

    # Clocks are counted as rises of p1, the logic's clock, from reset release to cal_done.
    captures = bitstream.rising_edges(time, record["v(p1)"], vdd / 2)
    captures = captures[captures > release[0]]
    print(f"cal_clocks = {int(np.sum(captures < done[0]))}")

    comparators = [record["v(qh)"], record["v(ql)"]]
    print(f"metastable_count = {bitstream.undecided_at(time, comparators, captures, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except bitstream.RecordError as error:
        sys.exit(str(error))
