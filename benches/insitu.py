import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baceld import measure

# Each mismatch sample takes the next input level, and each corner starts one level further on, so two
# samples a corner cover all three levels across the corners.
INPUTS = (0.5, 0.0, -0.5)      # full-scale units
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

# The quantizer is the first instance of both decks, so its devices take the same mismatch draws
# from the same seed in each.
QUANTIZER = """xquant yhp yhn ylp yln pc trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0
+ qh ql vdd 0 quantizer
"""

FRONT = """
* SUPPLY, REFERENCES, CLOCK AND RESET
.param period=31.25n
vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vrefp refp_source 0 1.15
rrefp refp_source refp 50
vrefn refn_source 0 0.65
rrefn refn_source refn 50
vclk clk_source 0 pulse({vdd} 0 {period/2} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {3*period} 0 {3*period + 200p} {vdd})
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen

* LOGIC
alogic_in [ql qh rst_n p1] [lql lqh lrst lclk] logic_in
alogic [lql lqh lrst lclk] [lcode1 lcode0 lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup] logic
alogic_out [lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup]
+ [cal_done cal trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0 dn up] logic_out
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model logic d_cosim simulation="ROOT/build/cosim/baceld_logic_cosim.so" delay=100p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
"""

ALONE = """
* ADDER OUTPUT COPY
* The adder's output side with its left plates sampling vcm, as the calibration bench has it.
.include ROOT/benches/adder_output.sp
xhigh yhp yhn vcm vcm p1 p1d p2d vcm vdd 0 adder_output
xlow ylp yln vcm vcm p1 p1d p2d vcm vdd 0 adder_output
"""

IN_SITU = """
* ADDER WITH A LIVE INPUT
* The integrators are held in reset while cal is high, so their outputs sit at vcm behind their reset gates.
.param vin=0.5
vinp vinp_source 0 {0.9 + 0.25*vin}
rinp vinp_source vinp 100
vinn vinn_source 0 {0.9 - 0.25*vin}
rinn vinn_source vinn 100
vx1p x1p_source 0 0.9
rx1p x1p_source x1p 300
vx1n x1n_source 0 0.9
rx1n x1n_source x1n 300
vx2p x2p_source 0 0.9
rx2p x2p_source x2p 300
vx2n x2n_source 0 0.9
rx2n x2n_source x2n 300
xadder vinp vinn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln cal vdd 0 adder
"""

SEARCH = """
reset
tran 0.1n 1.45u
let done_at = -1
meas tran done_at when v(cal_done)={half} rise=1
if done_at < 0
  echo "in-situ calibration: cal_done never rose"
  quit 1
end
let code_h = 0
let code_l = 0
let weight = 16
foreach bit 4 3 2 1 0
  let level_h = -1
  let level_l = -1
  meas tran level_h find v(trimh$bit) at=1.44u
  meas tran level_l find v(triml$bit) at=1.44u
  if (level_h < 0) or (level_l < 0)
    echo "in-situ calibration: a trim level was not read"
    quit 1
  end
  if level_h > {half}
    let code_h = code_h + weight
  end
  if level_l > {half}
    let code_l = code_l + weight
  end
  let weight = weight/2
end
echo "{label} $&code_h $&code_l" >> codes.dat
"""


def deck(title, body, searches):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    control = "".join(searches)
    text = (f"{title}\n.include {header}\n.include {netlist}\n{QUANTIZER}{FRONT}{body}"
            f".option method=gear\n.control\nset num_threads=1\n{control}.endc\n.end\n")
    return text.replace("ROOT", str(ROOT))


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"in-situ calibration: ngspice failed on {name}.sp, see {name}.log")


def read_codes(path):
    codes = {}
    if not path.is_file():
        raise measure.RecordError(f"{path}: record is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            label, high, low = words[0], int(round(float(words[1]))), int(round(float(words[2])))
        except (IndexError, ValueError):
            raise measure.RecordError(f"{path}: garbled line {line[:60]!r}") from None
        if len(words) != 3 or not (0 <= high <= 31 and 0 <= low <= 31):
            raise measure.RecordError(f"{path}: garbled line {line[:60]!r}")
        codes[label] = (high, low)
    return codes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    codes_file = folder / "codes.dat"
    codes_file.unlink(missing_ok=True)

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    offset = CORNERS.index(corner) if corner in CORNERS else 0
    level = INPUTS[(int(os.environ.get("SIGNOFF_SEED", "1")) - 1 + offset) % len(INPUTS)]

    run(folder, "alone", deck("quantizer alone, calibration search", ALONE,
                              [SEARCH.replace("{half}", f"{half}").replace("{label}", "alone")]))
    search = f"alterparam vin = {level}\n" + SEARCH.replace("{half}", f"{half}").replace("{label}", "live")
    run(folder, "in_situ", deck("front end with a live input, calibration search", IN_SITU, [search]))

    codes = read_codes(codes_file)
    missing = [label for label in ("alone", "live") if label not in codes]
    if missing:
        raise measure.RecordError(f"{codes_file}: no codes for {', '.join(missing)}")

    alone, live = codes["alone"], codes["live"]
    print(f"input_fs = {level}")
    print(f"code_high_alone = {alone[0]}")
    print(f"code_low_alone = {alone[1]}")
    print(f"code_high_live = {live[0]}")
    print(f"code_low_live = {live[1]}")
    print(f"code_difference = {abs(measure.worst([live[0] - alone[0], live[1] - alone[1]])):.0f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
