import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from baceld import measure

PERIOD = 31.25e-9
VDD = 1.8
RESET_CLOCKS = 3
CAL_CLOCKS = 40
OUTPUTS = ["code1", "code0", "cal_done", "cal", "trimh4", "trimh3", "trimh2", "trimh1", "trimh0",
           "triml4", "triml3", "triml2", "triml1", "triml0", "dn", "up"]


def pwl(points):
    return " ".join(f"{time:.4e} {level:g}" for time, level in points)


def stimulus():
    """One calibration for each position of the walking one, then one clock of +1 and one of -1."""
    edge = 0
    rst, qh, ql, checks = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], []

    def at(index):
        return (index + 0.5) * PERIOD

    def hold(wave, level, start):
        wave += [(start, wave[-1][1]), (start + 0.1e-9, level)]

    for position in range(5):
        high_code, low_code = 1 << position, 1 << (4 - position)
        hold(rst, 0.0, at(edge) - PERIOD / 2)
        checks.append((at(edge + 1) + PERIOD / 4, dict(cal=1, cal_done=0, trimh=16, triml=16, up=0, dn=0, code=0)))
        edge += RESET_CLOCKS
        hold(rst, VDD, at(edge) - PERIOD / 2)

        # Each trial bit is kept when seven of its eight clocks say 1.
        for trial in range(5):
            bit = 4 - trial
            hold(qh, VDD * (high_code >> bit & 1), at(edge) + PERIOD / 2)
            hold(ql, VDD * (low_code >> bit & 1), at(edge) + PERIOD / 2)
            edge += 8
        last = edge - 1
        checks.append((at(last) + PERIOD / 4, dict(cal=0, cal_done=1, trimh=high_code, triml=low_code, up=0, dn=0, code=0)))

        hold(qh, VDD, at(last) + PERIOD / 2)
        hold(ql, VDD, at(last) + PERIOD / 2)
        checks.append((at(edge) + PERIOD / 4, dict(cal=0, cal_done=1, trimh=high_code, triml=low_code, up=1, dn=0, code=1)))
        hold(qh, 0.0, at(edge) + PERIOD / 2)
        hold(ql, 0.0, at(edge) + PERIOD / 2)
        edge += 1
        checks.append((at(edge) + PERIOD / 4, dict(cal=0, cal_done=1, trimh=high_code, triml=low_code, up=0, dn=1, code=3)))
        edge += 2
    return rst, qh, ql, checks, at(edge) + PERIOD


def expected_bits(values):
    word = (values["code"] << 14 | values["cal_done"] << 13 | values["cal"] << 12 | values["trimh"] << 7
            | values["triml"] << 2 | values["dn"] << 1 | values["up"])
    return [(word >> (15 - index)) & 1 for index in range(16)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/walking_one"))
    folder.mkdir(parents=True, exist_ok=True)
    library = ROOT / "build/cosim/baceld_logic_cosim.so"
    if not library.is_file():
        sys.exit(f"{library} is missing; run make cosim")
    rst, qh, ql, checks, stop = stimulus()

    digital = " ".join(f"d{name}" for name in OUTPUTS)
    deck = f"""walking one through the co-simulated logic
vclk clk 0 pulse(0 {VDD} {PERIOD / 2 - 0.1e-9:.4e} 100p 100p {PERIOD / 2 - 100e-12:.4e} {PERIOD:.4e})
vrst rst_n 0 pwl({pwl(rst)})
vqh qh 0 pwl({pwl(qh)})
vql ql 0 pwl({pwl(ql)})
ain [ql qh rst_n clk] [dql dqh drst dclk] logic_in
alogic [dql dqh drst dclk] [{digital}] logic
aout [{digital}] [{" ".join(OUTPUTS)}] logic_out
.model logic_in adc_bridge(in_low=0.72 in_high=1.08 rise_delay=20p fall_delay=20p)
.model logic d_cosim simulation="{library}" delay=100p
.model logic_out dac_bridge(out_low=0 out_high={VDD} out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n {stop:.4e}
linearize {" ".join(OUTPUTS)}
wrdata walking_one.dat {" ".join(OUTPUTS)}
.endc
.end
"""
    (folder / "walking_one.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "walking_one.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "walking_one.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"ngspice failed, see {folder / 'walking_one.log'}")

    record = measure.read_record(folder / "walking_one.dat", ["time"] + OUTPUTS)
    mismatched = 0
    for time, values in checks:
        seen = [int(np.interp(time, record["time"], record[name]) > VDD / 2) for name in OUTPUTS]
        mismatched += sum(a != b for a, b in zip(seen, expected_bits(values)))
    print(f"checked_bits = {16 * len(checks)}")
    print(f"mismatched_bits = {mismatched}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
