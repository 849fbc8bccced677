import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from baceld import measure

COLUMNS = ["time", "v(p1)", "v(rst_n)", "v(cal_done)", "v(qh)", "v(ql)", "v(vdd)"]


def read_found(path):
    """Codes the logic left ('found high 17'), and the time at which the bisection took over ('bisection 1.47e-06')."""
    if not path.is_file():
        raise measure.RecordError(f"{path}: record is missing")
    found, start = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "found" and words[1] in ("high", "low"):
                found[words[1]] = int(round(float(words[2])))
            elif len(words) == 2 and words[0] == "bisection":
                start = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise measure.RecordError(f"{path}: garbled line {line[:60]!r}") from None
    if set(found) != {"high", "low"} or start is None:
        raise measure.RecordError(f"{path}: codes of both comparators and the bisection start are needed")
    return found, start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_record(folder / "calibration.dat", COLUMNS)
    time = record["time"]
    vdd = float(np.median(record["v(vdd)"]))

    found, bisection = read_found(folder / "found.dat")

    # SEARCH
    # Clocks are counted as rises of p1, the logic's clock, from reset release to cal_done. Undecided
    # outputs are counted up to the bisection, whose trials sit at the balance point on purpose.
    release = measure.first_edge(time, record["v(rst_n)"], vdd / 2, "rst_n")
    done = measure.first_edge(time, record["v(cal_done)"], vdd / 2, "cal_done")
    captures = measure.rising_edges(time, record["v(p1)"], vdd / 2)
    print(f"cal_clocks = {measure.clocks_between(captures, release, done)}")
    searched = captures[(captures > release) & (captures < bisection)]
    comparators = [record["v(qh)"], record["v(ql)"]]
    print(f"metastable_count = {measure.undecided_at(time, comparators, searched, vdd)}")

    # TRIP POINTS
    # A run measures the code found, the next code, the major carry and both ends, or with residual_only
    # set the code found alone. Figures whose trip points are missing are not printed, so their rows fail.
    trips = measure.read_trips(folder / "trips.dat")
    residual, raw, step, reach = [], [], [], []
    for name in ("high", "low"):
        code = found[name]
        points = trips[name]
        if code not in points:
            raise measure.RecordError(f"no trip point of comparator {name} at the code found, {code}")
        neighbour = code + 1 if code < 31 else code - 1
        print(f"code_{name} = {code}")
        print(f"residual_{name}_mv = {points[code] * 1e3:.4f}")
        residual.append(points[code])
        if 16 in points:
            raw.append(points[16])
            print(f"raw_{name}_mv = {points[16] * 1e3:.4f}")
        if all(point in points for point in (15, 16, neighbour)):
            step.append(measure.largest_local_step(points, [15, min(code, neighbour)]))
        if all(point in points for point in (0, 16, 31)):
            reach.append(measure.trim_range(points))

    print(f"residual_offset_mv = {abs(measure.worst(residual)) * 1e3:.4f}")
    if len(raw) == 2:
        print(f"raw_offset_mv = {abs(measure.worst(raw)) * 1e3:.4f}")
    if len(step) == 2:
        print(f"trim_step_mv = {max(step) * 1e3:.4f}")
    if len(reach) == 2:
        print(f"trim_range_mv = {min(reach) * 1e3:.4f}")

if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
