import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """\
.subckt stage in out vss
X0 vss g out vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=2 ps=5 w=10 l=0.5
X1 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=1 ps=3 w=10 l=0.5
X2 in g vss sky130_fd_pr__res_high_po_5p73 l=0.6
X3 out g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=1 ps=3 w=4 l=0.5
C0 g vss 1e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xmerged")]


def test_fingers_of_either_orientation_become_one_device():
    merged = merge_fingers.merge(NETLIST)
    first, second = devices(merged)
    assert first[1:6] == ["out", "g", "vss", "vss", "sky130_fd_pr__nfet_g5v0d10v5"]
    values = dict(word.split("=") for word in first[6:])

    # X0 runs vss to out, so its as and ps count on the drain side
    assert float(values["ad"]) == 3 and float(values["as"]) == 2
    assert float(values["pd"]) == 8 and float(values["ps"]) == 6
    assert float(values["w"]) == 20 and values["nf"] == "2" and values["l"] == "0.5"
    assert second[2] == "g2" and "nf=1" in second


def test_other_lines_pass_unchanged_and_in_place():
    merged = merge_fingers.merge(NETLIST).splitlines()
    assert merged[0] == ".subckt stage in out vss"
    assert merged[1].startswith("Xmerged0")
    assert "X2 in g vss sky130_fd_pr__res_high_po_5p73 l=0.6" in merged
    assert "C0 g vss 1e-15" in merged
    assert merged[-1] == ".ends"


@pytest.mark.parametrize("line, message", [
    ("X9 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=1 ps=3 l=0.5", "has no w"),
    ("X9 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=3 as=1 ps=3 w=1 l=0.5 m=2", "multiplier"),
    ("X9 out g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd 3 w=1 l=0.5", "name=value"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(NETLIST + line + "\n")
