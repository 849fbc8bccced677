import re
import sys
from pathlib import Path

# Magic extracts every finger as a transistor of its own, so the drawn OTA has ten times the devices of its
# schematic and simulates about three times slower. Fingers that share all four nets, model, width and length
# are merged here into one device with nf fingers, as the schematic draws them.
# Wiring capacitors under 0.1 fF are dropped, as an extractor's threshold would. With them, most of them
# couplings from the clocks, the stability bench's transient took ten times as long (250 s against 23 s for
# eight clocks at tt) for 0.0005 of the wiring capacitance.
SUMMED = ("ad", "as", "pd", "ps")
THRESHOLD = 0.1e-15     # F
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text, line):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"{text!r} is not a number: {line}")
    suffix = found.group(2).lower() if found.group(2) else None
    return float(found.group(1)) * SCALE[suffix]


def parameters(words, line):
    values = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"a transistor has a stray word {word!r}: {line}")
        name, value = word.split("=", 1)
        values[name.lower()] = number(value, line)
    for name in ("w", "l") + SUMMED:
        if name not in values:
            raise NetlistError(f"a transistor has no {name}: {line}")
    return values


def merge(text):
    out = []
    groups = {}
    order = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            out.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            if not inside:
                raise NetlistError(".ends with no .subckt")
            for index, key in enumerate(order):
                out.append(device_line(index, key, groups[key]))
            groups, order, inside = {}, [], False
        elif head.startswith("+"):
            raise NetlistError(f"continuation lines are not read: {line}")
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise NetlistError(f"a capacitor needs two nets and a value: {line}")
            if number(words[3], line) < THRESHOLD:
                continue
        elif inside and head.startswith("x") and len(words) >= 6 and "fet" in words[5]:
            drain, gate, source, body, model = words[1:6]
            values = parameters(words[6:], line)

            # Drain and source are interchangeable in a finger, so each pair is put in one order and the
            # junction areas follow their terminals.
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (drain, gate, source, body, model, values["w"], values["l"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(values)
            continue
        out.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


def device_line(index, key, fingers):
    drain, gate, source, body, model, width, length = key
    sums = {name: sum(finger[name] for finger in fingers) for name in SUMMED}
    return (f"xm{index} {drain} {gate} {source} {body} {model} w={width * len(fingers):g} l={length:g} "
            f"nf={len(fingers)} ad={sums['ad']:g} as={sums['as']:g} pd={sums['pd']:g} ps={sums['ps']:g}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = map(Path, sys.argv[1:])
    try:
        text = merge(source.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    if text.count("fet") == 0:
        sys.exit(f"merge_fingers: {source} holds no transistor")
    target.write_text(text)


if __name__ == "__main__":
    main()
