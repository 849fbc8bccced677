import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEAD = ".subckt cell a b c vdd vss\n"
TAIL = ".ends\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("xm")]


def fields(words):
    return dict(word.split("=") for word in words[6:])


def test_fingers_in_both_orders_merge_with_their_junctions():
    text = merge(HEAD
                 + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5\n"
                 + "X1 c b a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=10 ps=20 w=5 l=0.5\n"
                 + TAIL)
    (words,) = devices(text)
    assert words[1:6] == ["a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"]
    assert fields(words) == {"w": "10", "l": "0.5", "nf": "2", "ad": "11", "as": "5", "pd": "24", "ps": "14"}


def test_unequal_fingers_stay_apart():
    text = merge(HEAD
                 + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n"
                 + "X1 a vdd c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n"
                 + "X2 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1\n"
                 + "X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5\n"
                 + "X4 a b c vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n"
                 + TAIL)
    assert len(devices(text)) == 5
    assert all(fields(words)["nf"] == "1" for words in devices(text))


def test_suffixed_values_and_the_capacitor_threshold():
    text = merge(HEAD
                 + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=2 as=1.5k ps=2.3k w=5 l=0.5\n"
                 + "C0 a b 2.5e-16\n"
                 + "C1 a c 9e-17\n"
                 + "C2 b c 0.2f\n"
                 + "X1 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3\n"
                 + TAIL)
    assert fields(devices(text)[0])["as"] == "1500"
    assert "C0 a b 2.5e-16" in text
    assert "C1 " not in text
    assert "C2 b c 0.2f" in text
    assert "X1 a b sky130_fd_pr__cap_mim_m3_1 l=3 w=3" in text


@pytest.mark.parametrize("line", [
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.5",
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=one ps=4 w=5 l=0.5",
    "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5 stray",
    "C0 a b",
    "C0 a b 1e-15x",
])
def test_garbled_lines_fail(line):
    with pytest.raises(NetlistError):
        merge(HEAD + line + "\n" + TAIL)


def test_unclosed_subcircuit_fails():
    with pytest.raises(NetlistError):
        merge(HEAD + "X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5\n")
