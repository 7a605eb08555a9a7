import importlib.util
import re
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "lumped_paths" / "cells.spice"
BENCH = Path(__file__).resolve().parents[1] / "benches" / "lumped_paths.py"

_spec = importlib.util.spec_from_file_location("lumped_paths", BENCH)
lumped_paths = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lumped_paths)


def test_paths_sit_between_the_ports_and_the_devices():
    text = lumped_paths.lumped(CASE.read_text(), 0.05, 0.12, 1.5)
    pair = re.search(r"\.subckt pa_lumped_pair .*?\.ends pa_lumped_pair", text, re.S).group(0)
    assert "rlumped_source inner_source vss 0.05" in pair
    assert "rlumped_drain_n out_n inner_drain_n 0.12" in pair
    assert "rlumped_gate_p gate_p inner_gate_p 1.5" in pair
    assert "Xmerged0 inner_drain_n inner_gate_n inner_source vss" in pair
    assert "Xmerged1 inner_drain_p inner_gate_p inner_source vss" in pair

    stage = re.search(r"\.subckt pa_power_stage .*?\.ends pa_power_stage", text, re.S).group(0)
    assert "xlumped_pair out_p out_n gate_p gate_n vss pa_lumped_pair" in stage
    assert "nfet" not in stage
    assert "X0 in_p gate_p vss" in stage and "Cw0 gate_p vss" in stage
    assert ".subckt pa_driver" in text


def test_drain_and_gate_values_are_not_exchanged():
    text = lumped_paths.lumped(CASE.read_text(), 0.07, 0.15, 4.6)
    assert "rlumped_drain_p out_p inner_drain_p 0.15" in text
    assert "rlumped_gate_n gate_n inner_gate_n 4.6" in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Xmerged1", "*Xmerged1"),
    lambda text: text.replace("Xmerged0 out_n gate_n vss", "Xmerged0 out_n gate_p vss"),
    lambda text: text.replace(".subckt pa_power_stage", ".subckt pa_other"),
])
def test_unexpected_stage_fails(edit):
    with pytest.raises(lumped_paths.LumpError):
        lumped_paths.lumped(edit(CASE.read_text()), 0.05, 0.12, 1.5)
