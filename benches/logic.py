import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from baceld import measure

RTL = ROOT / "rtl/baceld_logic.sv"
TIME_LIMIT = 300    # s, for each compile and each run

# The testbenches carry the timescale and the RTL has none, which Icarus reports under -Wall.
FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

BENCHES = (
    ("logic_tb", ("checks", "failures")),
    ("logic_reset_tb", ("reset_samples", "unknown_outputs")),
)


def run(command, folder, log, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        sys.exit(f"logic bench: {command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        sys.exit(f"logic bench: {what} took more than {TIME_LIMIT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"logic bench: {what} failed (exit {result.returncode}), see {log}")
    return result.stdout


def read_figures(text, names, log):
    """The bench's figure lines, each exactly once, with the last one closing the bench's own output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    figures = {}
    for name in names:
        found = [line for line in lines if line.split("=")[0].strip() == name]
        if not found:
            raise measure.RecordError(f"{log}: no line {name}, so the bench stopped before its end")
        if len(found) > 1:
            raise measure.RecordError(f"{log}: {len(found)} lines {name}")
        match = re.fullmatch(rf"{name} = (\d+)", found[0])
        if not match:
            raise measure.RecordError(f"{log}: garbled line {found[0][:60]!r}")
        figures[name] = (found[0], int(match.group(1)))

    # Icarus reports the bench's own $finish, which only follows the last figure.
    last = lines.index(figures[names[-1]][0])
    if last + 1 >= len(lines) or "$finish called" not in lines[last + 1]:
        raise measure.RecordError(f"{log}: the bench did not reach its $finish after {names[-1]}")
    if figures[names[0]][1] == 0:
        raise measure.RecordError(f"{log}: the bench made no checks")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    printed = []
    for bench, names in BENCHES:
        source = ROOT / "benches" / f"{bench}.sv"
        image = f"{bench}.vvp"
        (folder / image).unlink(missing_ok=True)
        run(["iverilog", *FLAGS, "-o", image, str(source), str(RTL)], folder, folder / f"{bench}.compile.log",
            f"compiling {source.name}")
        output = run(["vvp", "-n", image], folder, folder / f"{bench}.log", f"running {source.name}")
        figures = read_figures(output, names, folder / f"{bench}.log")
        printed += [figures[name][0] for name in names]

    for line in printed:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(str(error))
