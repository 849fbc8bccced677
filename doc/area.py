import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Drawn area is taken as four times the gate area W L of each transistor, for diffusion, contacts and
# spacing, and a 2 um border around each MIM plate. Both factors are assumed, not drawn, so every figure
# here is an estimate. The drawn blocks' areas are the ones their layout runs print, not estimates.
MOS_FACTOR = 4.0
MIM_BORDER = 2.0
CELLS = ("clockgen", "bias", "ota", "bootsw", "tgate", "dac", "adder")
LEVELS = ("integrator1.sp", "integrator2.sp", "modulator.sp")
LAYOUT_LOGS = {"quantizer": ROOT / "build" / "layout" / "magic.log", "ota": ROOT / "build" / "layout" / "ota.log"}


def subcircuits(text):
    return {match.group(1).lower(): match.group(2)
            for match in re.finditer(r"^\.subckt\s+(\S+).*?$(.*?)^\.ends", text, re.M | re.S | re.I)}


def sizes(line):
    return {key.lower(): value.strip("'\"") for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}


def own_area(body):
    """MOS and MIM area of one subcircuit's own devices, in um2, and its instances of other subcircuits."""
    mos = mim = 0.0
    children = []
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        found = sizes(line)
        model = next((word.lower() for word in words[1:] if "=" not in word and word.lower().startswith("sky130_fd_pr__")), None)
        if model and "cap_mim" in model:
            w, l = float(found["w"]), float(found["l"])
            mim += (w + 2 * MIM_BORDER) * (l + 2 * MIM_BORDER)
        elif model and "fet" in model:
            mos += float(found["w"]) * float(found["l"]) * MOS_FACTOR
        else:
            plain = [word for word in words[1:] if "=" not in word]
            children.append(plain[-1].lower())
    return mos, mim, children


def total(cells, name):
    mos, mim, children = own_area(cells[name])
    for child in children:
        if child in cells:
            extra = total(cells, child)
            mos, mim = mos + extra[0], mim + extra[1]
    return mos, mim


def layout_area(cell):
    """Area of a drawn cell from the line that ends its layout run ('quantizer 1090.55 um2')."""
    path = LAYOUT_LOGS[cell]
    if not path.is_file():
        sys.exit(f"area: {path} is missing; run make build/layout/{cell}.gds")
    found = re.findall(rf"^{cell} ([0-9.]+) um2$", path.read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"area: {path} has {len(found)} area lines, not one")
    return float(found[0])


def main():
    texts = []
    for cell in CELLS:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"area: {path} is missing; run make netlist")
        texts.append(path.read_text())
    texts += [(ROOT / "spice" / name).read_text() for name in LEVELS]
    cells = subcircuits("\n".join(texts))
    for cell in LAYOUT_LOGS:
        cells.pop(cell, None)

    print("| Block | Transistors (um2) | MIM (um2) |")
    print("|---|---|---|")
    for name in ("integrator1", "integrator2", "dac", "adder", "bias", "clockgen"):
        mos, mim = total(cells, name)
        print(f"| {name} | {mos:.0f} | {mim:.0f} |")
    mos, mim = total(cells, "modulator")
    print(f"| modulator without the OTAs, the quantizer and the logic | {mos:.0f} | {mim:.0f} |")
    print()
    for cell in LAYOUT_LOGS:
        print(f"{cell} layout: {layout_area(cell):.2f} um2")


if __name__ == "__main__":
    main()
