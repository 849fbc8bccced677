#!/usr/bin/env python3
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "baceld_logic" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
THREADS = 1

# Each corner is timed alone, as sign-off does, on its own OpenRCX extraction of the routed layout: the
# slow Liberty with the kit's maximum RC rules and the fast one with its minimum.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# input and output hold the port paths and clk what is left (register to register). The bound on rst_n puts
# the reset paths in OpenSTA's own "path delay" group. The figures take every group, and these must have paths.
GROUPS = [("input", "max"), ("input", "min"), ("output", "max"), ("output", "min"),
          ("clk", "max"), ("clk", "min"), ("path delay", "max")]

# WATCHDOGS
# A hung tool is stopped and reported. These are many times a normal run and never decide a figure.
FLOW_MINUTES = 30
TIMING_MINUTES = 10

TIMING_TCL = r"""
proc fail {message} { puts "FAIL $message"; exit 1 }

if {[catch {
    read_db $::env(FLOW_ODB)
    read_liberty $::env(FLOW_LIBERTY)
    set ::clock_tree_built 1
    read_sdc $::env(FLOW_SDC)
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
    write_spef $::env(FLOW_SPEF)
    read_spef $::env(FLOW_SPEF)
} message]} { fail $message }

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# CONSTRAINTS COMPLETE
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} { fail "check_setup: [join [split $problems \n] { }]" }

# PARASITICS
# Extraction leaves out only drivers with nothing to drive (unused half-adder sums, the tree's dummy loads).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found \d+ unannotated} $annotation] || ![regexp {Found 0 partially} $annotation]} {
    fail "parasitic annotation: [join [split [string trim $annotation] \n] { }]"
}
foreach line [split $annotation \n] {
    if {![regexp {^\s+(\S+)$} $line -> name]} { continue }
    set pin [get_pins -quiet $name]
    if {$pin eq ""} { fail "$name has no parasitics" }
    set net [get_nets -quiet -of_objects $pin]
    if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
        + [llength [get_ports -quiet -of_objects $net]] > 0} {
        fail "$name drives a net with no parasitics"
    }
}

# SLACK BY GROUP
group_path -name input -from [get_ports {qh ql}]
group_path -name output -to [all_outputs]
foreach group [sta::path_group_names] {
    if {$group eq "unconstrained"} { continue }
    foreach side {max min} {
        foreach end [find_timing_paths -path_group [list $group] -path_delay $side -group_path_count 1] {
            puts "SLACK $side [sta::format_time [$end slack] 4] $group"
        }
    }
}
foreach side {max min} {
    puts "WORST $side [sta::format_time [sta::worst_slack_cmd $side] 4]"
}

# RESET BOUND
# Without the max delay, rst_n would get a recovery check against clk instead of the bound.
set reset_ends [find_timing_paths -from [get_ports rst_n] -path_delay max -group_path_count 1000 \
                    -endpoint_path_count 1]
foreach end $reset_ends {
    if {![$end is_path_delay]} { fail "rst_n reaches [get_full_name [[$end path] pin]] without its max delay" }
}
puts "RESET [llength $reset_ends]"

# ELECTRICAL LIMITS
# The violation counters crash in CheckFanouts until report_check_types has run once.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "LIMITS slew [sta::max_slew_violation_count]"
puts "LIMITS capacitance [sta::max_capacitance_violation_count]"
puts "LIMITS fanout [sta::max_fanout_violation_count]"

# ANTENNAS
if {$::env(FLOW_ANTENNAS)} {
    puts "ANTENNAS [check_antennas]"
}
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, minutes, env=None):
    # make starts openroad and yosys below it, so the whole session is stopped on a time-out.
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"{command[0]} did not finish within {minutes} minutes, see {log}")
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        fail(f"{command[0]} exited with {code}, see {log}:\n" + "\n".join(tail))


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at the OpenROAD flow")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            fail(f"{tool} is not on the PATH")
    log_dir = Path(os.environ.get("SIGNOFF_DIR") or WORK)
    log_dir.mkdir(parents=True, exist_ok=True)

    # FLOW
    # make skips stages whose results look newer than their inputs, so old results are removed first.
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder / STAGE, ignore_errors=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={THREADS}", "finish"], log_dir / "flow.log", FLOW_MINUTES)
    for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", REPORTS / "5_route_drc.rpt",
                   LOGS / "5_2_route.json"):
        if not needed.is_file():
            fail(f"the flow left no {needed}")

    # ROUTER DRC
    # The router's report of the final route has one "violation type" line for each marker.
    drc = len(re.findall(r"^\s*violation type:", (REPORTS / "5_route_drc.rpt").read_text(), re.M))
    metric = json.loads((LOGS / "5_2_route.json").read_text()).get("detailedroute__route__drc_errors")
    if metric is None:
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    if metric != drc:
        fail(f"the router logged {metric} violations but its report lists {drc}")

    # TIMING
    script = log_dir / "timing.tcl"
    script.write_text(TIMING_TCL)
    slack = {}
    limits = 0
    antennas = None
    for corner, (liberty, rc) in CORNERS.items():
        rules = Path(pdk_root, RCX_RULES.format(rc))
        if not rules.is_file():
            fail(f"no RC rules at {rules}")
        env = dict(os.environ, FLOW_ODB=str(RESULTS / "6_final.odb"), FLOW_SPEF=str(log_dir / f"{corner}_{rc}.spef"),
                   FLOW_RCX_RULES=str(rules), FLOW_SDC=str(SDC), FLOW_ANTENNAS="1" if corner == "slow" else "0",
                   FLOW_LIBERTY=f"{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{liberty}")
        log = log_dir / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(script)], log,
            TIMING_MINUTES, env)
        text = log.read_text(errors="replace")
        if "FAIL " in text:
            fail(f"{corner}: " + text.split("FAIL ", 1)[1].splitlines()[0])
        for side, value, group in re.findall(r"^SLACK (max|min) (\S+) (.+)$", text, re.M):
            slack[corner, group, side] = float(value)
        for group, side in GROUPS:
            if (corner, group, side) not in slack:
                fail(f"{corner}: no {side} paths in group {group}, see {log}")
        worst = dict(re.findall(r"^WORST (max|min) (\S+)$", text, re.M))
        for side in ("max", "min"):
            found = [value for key, value in slack.items() if key[0] == corner and key[2] == side]
            if side not in worst or abs(float(worst[side]) - min(found)) > 1e-3:
                fail(f"{corner}: the worst {side} slack over the groups does not match the design's, see {log}")
        match = re.search(r"^RESET (\d+)$", text, re.M)
        if not match or int(match.group(1)) == 0:
            fail(f"{corner}: no bounded path from rst_n, see {log}")

        limit_counts = re.findall(r"^LIMITS (\w+) (\d+)$", text, re.M)
        if len(limit_counts) != 3:
            fail(f"{corner}: {len(limit_counts)} of 3 limit counts in {log}")
        limits += sum(int(count) for check, count in limit_counts)
        if corner == "slow":
            match = re.search(r"^ANTENNAS (\d+)$", text, re.M)
            if not match:
                fail(f"no antenna count in {log}")
            antennas = int(match.group(1))

    # FIGURES
    # violations counts the router's markers on the final route, the nets that check_antennas flags, and
    # max slew, capacitance and fanout violations at both corners.
    print(f"violations = {drc + antennas + limits}")
    print(f"setup_slack_ns = {min(v for (c, g, side), v in slack.items() if side == 'max'):.4f}")
    print(f"hold_slack_ns = {min(v for (c, g, side), v in slack.items() if side == 'min'):.4f}")


if __name__ == "__main__":
    main()
