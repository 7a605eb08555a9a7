import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pirouette_pa import metal

CASES = Path(__file__).parent / "cases" / "metal"
sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import power_stage_metal  # noqa: E402

NETS = {"label4x": "vss", "label7x": "out_p", "label8x": "out_n", "label0x": "gate_p", "label1x": "gate_n",
        "label2x": "in_p", "label3x": "in_n"}


def network(name):
    return metal.read_spice(CASES / name)


# Path resistance

def test_series_and_parallel():
    both = network("series_parallel.spice")
    assert metal.path_resistance(both, ["f1"], ["p"]) == pytest.approx([3.0])
    assert metal.path_resistance(both, ["f2"], ["q"]) == pytest.approx([2.0])


def test_ladder_with_equal_current_per_finger():
    ladder = network("ladder.spice")
    assert metal.path_resistance(ladder, ["f1", "f2", "f3"], ["p"]) == pytest.approx([2.0, 2.0, 4 / 3])


def test_shared_source_path_counts_once_per_side():
    shared = network("shared.spice")
    assert metal.path_resistance(shared, ["fp"], ["vss"]) == pytest.approx([1.5])
    assert metal.path_resistance(shared, ["fn"], ["vss"]) == pytest.approx([1.5])


def test_branch_currents_sum_to_the_injected_current():
    ladder = network("ladder.spice")
    currents = metal.branch_currents(ladder, metal.solve(ladder, ["f1", "f2", "f3"], ["p"], amps=3.0))
    into_port = {("b", "p"): 3.0, ("a", "b"): 2.0, ("f1", "a"): 1.0}
    for (first, second), amps in into_port.items():
        piece = next(n for n in range(len(currents)) if {ladder.names[ladder.first[n]], ladder.names[ladder.second[n]]} == {first, second})
        sign = 1 if ladder.names[ladder.first[piece]] == first else -1
        assert sign * currents[piece] == pytest.approx(amps)


@pytest.mark.parametrize("figures, side", [({"p": 1.0, "n": 3.0}, "n"), ({"p": 3.0, "n": 1.0}, "p")])
def test_worst_side_in_both_orders(figures, side):
    assert metal.worst(figures) == (side, 3.0)


def test_worst_finger_in_both_orders():
    unequal = network("unequal.spice")
    assert max(metal.path_resistance(unequal, ["a", "b"], ["p"])) == pytest.approx(1.5)
    assert max(metal.path_resistance(unequal, ["b", "a"], ["p"])) == pytest.approx(1.5)


def test_stage_terminals_and_paths():
    stage = network("stage.spice")
    fingers, ports = power_stage_metal.terminals(stage, NETS)
    assert sorted(fingers["p"]["source"]) == ["label4x.t0", "label4x.t1"]
    assert sorted(fingers["p"]["drain"]) == ["label7x.t0", "label7x.t1"]
    assert ports["gate"] == {"p": ["label0x.t2"], "n": ["label1x.t2"]}
    source = {side: max(metal.path_resistance(stage, fingers[side]["source"], ports["source"][side])) for side in "pn"}
    assert source == pytest.approx({"p": 1.0, "n": 1.5})
    assert metal.worst(source) == ("n", pytest.approx(1.5))
    drain = metal.path_resistance(stage, fingers["p"]["drain"], ports["drain"]["p"])
    assert drain == pytest.approx([0.5, 0.5])
    gate = metal.path_resistance(stage, fingers["p"]["gate"], ports["gate"]["p"])
    assert sorted(gate) == pytest.approx([2.0, 4.0])


# Failures

def test_unconnected_finger_fails():
    with pytest.raises(metal.MetalError, match="no resistive path"):
        metal.solve(network("open_finger.spice"), ["f1", "f2"], ["p"])


def test_missing_port_fails():
    with pytest.raises(metal.MetalError, match="not in the resistor network"):
        metal.solve(network("ladder.spice"), ["f1"], ["vss"])


def test_garbled_netlist_fails():
    with pytest.raises(metal.MetalError, match="cannot read the value"):
        network("garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(metal.MetalError, match="cannot read"):
        network("absent.spice")


def test_stage_without_its_vss_label_fails():
    stage = network("stage.spice")
    with pytest.raises(power_stage_metal.BenchError, match="port vss"):
        power_stage_metal.terminals(stage, NETS | {"label9x": "vss"})


# Widths, limits and derating

def test_width_from_resistance_and_a_factor_of_two():
    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    drawing = metal.Drawing({(68, 20): np.array([[0.0, 0.0, 10.0, 2.0]])})
    start, end = np.array([0.0, 1.0]), np.array([10.0, 1.0])
    assert metal.readings(1.25, start, end, drawing, kit, limits) == [("met1", pytest.approx(1.0))]
    assert metal.readings(0.625, start, end, drawing, kit, limits) == [("met1", pytest.approx(2.0))]
    assert metal.readings(0.3125, start, end, drawing, kit, limits) == []


def test_via_cuts_from_resistance():
    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    drawing = metal.Drawing({(71, 44): np.array([[0.0, 0.0, 0.8, 0.8], [1.6, 0.0, 2.4, 0.8], [10.0, 0.0, 10.8, 0.8]])})
    point = np.array([0.4, 0.4])
    assert metal.readings(0.19, point, point, drawing, kit, limits) == [("via4", 2)]
    assert metal.readings(0.19, point + 5, point + 5, drawing, kit, limits) == []
    assert metal.readings(0.19, point + [10, 0], point + [10, 0], drawing, kit, limits) == []
    assert metal.readings(0.38, point + [10, 0], point + [10, 0], drawing, kit, limits) == [("via4", 1)]


def test_ratio_against_the_derated_limit():
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    assert metal.ratio("met1", 1.0, 2.8, 0.0, limits, 1.0) == (pytest.approx(1.0), "dc")
    assert metal.ratio("met1", 2.0, 2.8, 0.0, limits, 1.0) == (pytest.approx(0.5), "dc")
    assert metal.ratio("met1", 1.0, 1.0, 12.2, limits, 1.0) == (pytest.approx(2.0), "rms")
    assert metal.ratio("via4", 2, 2.49, 0.0, limits, 0.5) == (pytest.approx(1.0), "dc")
    assert metal.ratio("li1", 1.0, 5.0, 5.0, limits, 1.0) is None


def test_sheet_values_are_the_nominal_ones():
    kit = metal.read_tech(CASES / "tech.tech")
    assert kit["met1"] == pytest.approx(0.125)
    assert kit["via4"] == pytest.approx(0.38)
    assert kit["via1"] == pytest.approx(4.5)


def test_lef_without_a_layer_fails():
    with pytest.raises(metal.MetalError, match="no LAYER via4"):
        metal.read_lef_limits(CASES / "no_via4.tlef")


def test_derating_follows_blacks_equation():
    expected = math.exp(0.9 / (2 * 8.617333e-5) * (1 / 398.15 - 1 / 363.15))
    assert metal.derating() == pytest.approx(expected)
    assert 0.27 < metal.derating() < 0.30


def test_missing_gds_fails():
    with pytest.raises(metal.MetalError, match="cannot read"):
        metal.read_gds(CASES / "absent.gds", {(68, 20)})


def test_other_finger_count_fails(tmp_path):
    simulated = tmp_path / "stage.spice"
    simulated.write_text("X1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5\n")
    with pytest.raises(power_stage_metal.BenchError, match="4 fingers"):
        power_stage_metal.same_circuit(network("stage.spice"), simulated)


# Effective path and its layer shares

def test_mean_finger_resistance_and_its_shares():
    fingers = network("two_fingers.spice")
    found = metal.path(fingers, ["f1", "f2"], ["p"])
    assert found.mean == pytest.approx(1.5)
    assert found.worst == pytest.approx(2.0)
    assert found.spread_pct == pytest.approx(100 * 1.0 / 1.5)
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.0, 0.5]])
    shares = metal.shares(found.power, fingers.ohms, parts, ["metal1", "via1"])
    assert shares == pytest.approx({"metal1": 1.0, "via1": 0.5})
    assert metal.residual_pct(shares, found.mean) == pytest.approx(0.0, abs=1e-9)


def test_shares_follow_the_fed_side():
    fingers = network("two_fingers.spice")
    alone = metal.path(fingers, ["f2"], ["p"])
    assert alone.mean == pytest.approx(3.5)
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.0, 0.5]])
    assert metal.shares(alone.power, fingers.ohms, parts, ["metal1", "via1"]) == pytest.approx({"metal1": 3.0, "via1": 0.5})


def test_parts_short_of_their_resistor_show_as_residual():
    fingers = network("two_fingers.spice")
    found = metal.path(fingers, ["f1", "f2"], ["p"])
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.0, 0.4]])
    shares = metal.shares(found.power, fingers.ohms, parts, ["metal1", "via1"])
    assert shares == pytest.approx({"metal1": 1.0, "via1": 0.4})
    assert metal.residual_pct(shares, found.mean) == pytest.approx(-100 * 0.1 / 1.5)


def test_split_resistor_shares_its_power():
    fingers = network("two_fingers.spice")
    found = metal.path(fingers, ["f1", "f2"], ["p"])
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.1, 0.4]])
    assert metal.shares(found.power, fingers.ohms, parts, ["li1", "mcon"]) == pytest.approx({"li1": 1.1, "mcon": 0.4})


# Layer shares by sensitivity

GROUPS = ["metal1", "metal2", "via1"]


def parallel_values(scale):
    """The pieces of parallel_layers.spice with each layer's values scaled."""
    metal1, metal2, via1 = (scale.get(name, 1.0) for name in GROUPS)
    joined = 1 / (1 / metal1 + 1 / (2 / 3 * metal2))
    return np.array([metal1, metal1, joined, 0.5 * via1, metal2])


def parallel_shares(factor):
    joined = network("parallel_layers.spice")
    scaled = np.column_stack([parallel_values({name: factor}) for name in GROUPS])
    parts = metal.sensitivity_parts(joined.ohms, scaled, [factor] * len(GROUPS))
    found = metal.path(joined, ["f1", "f2"], ["p"])
    return metal.shares(found.power, joined.ohms, parts, GROUPS), found.mean


def test_layers_joined_in_parallel_get_their_shares():
    # The joined piece is 0.4 Ohm, 0.4 x 0.4 of it from metal1 and 0.4 x 0.6 from metal2. The port's
    # 1/3 Ohm splits as the other branch's conductance share: 2/3 to via1 and 1/3 to metal2.
    known = {"metal1": 0.5 + 0.16, "metal2": 0.24 + 1 / 9, "via1": 2 / 9}
    shares, total = parallel_shares(1.05)
    assert total == pytest.approx(sum(known.values()))
    shortfall = total - sum(shares.values())
    assert 0 < shortfall < 0.01 * total
    for name, ohms in known.items():
        assert ohms - shortfall - 1e-12 <= shares[name] <= ohms + 1e-12


def test_sensitivity_shares_add_up_to_the_path():
    shares, total = parallel_shares(1.05)
    assert -1.0 < metal.residual_pct(shares, total) < 0
    series = network("two_fingers.spice")
    found = metal.path(series, ["f1", "f2"], ["p"])
    scaled = np.array([[1.05, 1.0], [3.15, 3.0], [0.5, 0.525]])
    parts = metal.sensitivity_parts(series.ohms, scaled, [1.05, 1.05])
    shares = metal.shares(found.power, series.ohms, parts, ["metal1", "via1"])
    assert metal.residual_pct(shares, found.mean) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor", [1.02, 1.1])
def test_shares_do_not_depend_on_the_factor(factor):
    nominal, total = parallel_shares(metal.SCALE_FACTOR)
    other, _ = parallel_shares(factor)
    assert other == pytest.approx(nominal, abs=0.01 * total)


def test_shares_are_the_derivatives_of_the_solved_path():
    joined = network("parallel_layers.spice")
    base = metal.path(joined, ["f1", "f2"], ["p"]).mean
    shares, _ = parallel_shares(metal.SCALE_FACTOR)
    shortfall = base - sum(shares.values())
    step = 1e-6
    for name in GROUPS:
        joined.ohms = parallel_values({name: 1 + step})
        solved = (metal.path(joined, ["f1", "f2"], ["p"]).mean - base) / step
        assert solved - shortfall - 1e-6 <= shares[name] <= solved + 1e-6


def test_grouped_tech_scales_one_group_a_variant():
    text = (CASES / "grouped.tech").read_text()
    grouped, runs = metal.grouped_tech(text, 1.05)
    assert [(style, name) for style, name, _ in runs] == [
        ("ngspice()", None), ("ngspice(g0)", "diffusion"), ("ngspice(g1)", "other"), ("ngspice(g2)", "metal1"),
        ("ngspice(g3)", "metal5"), ("ngspice(g4)", "diffusion contact"), ("ngspice(g5)", "mcon"), ("ngspice(g6)", "mim contact")]
    factors = {name: factor for _, name, factor in runs}
    assert factors["metal1"] == pytest.approx(131 / 125)
    assert factors["metal5"] == pytest.approx(30 / 29)
    assert factors["diffusion"] == pytest.approx(1.05)
    lines = grouped.split("\n")
    assert lines[2].endswith("(hrhc),(g0),(g1),(g2),(g3),(g4),(g5),(g6)")
    assert lines[4].endswith("(hrhc),(g0),(g1),(g2),(g3),(g4),(g5),(g6)")
    assert lines[6] == " variants (si)"
    assert grouped.count("variants (),(orig),(si)\n") == 1
    assert " variants (),(orig),(si),(g0)" not in grouped and "variants (),(orig),(si),(g0)" in grouped
    block = grouped.split("variants (g2)\n")[1].split("variants (g3)")[0]
    assert "resist (allm1)/metal1 131" in block and "resist (allm5)/metal5 29" in block and "contact mcon 9300" in block
    block = grouped.split("variants (g0)\n")[1].split("variants (g1)")[0]
    assert "active 126000" in block and "active 119700" in block and "resist mrp1/poly 48200" in block
    nominal = grouped.split("variants (),(orig),(si)\n")[1].split("variants (g0)")[0]
    assert "resist (allm1)/metal1 125" in nominal and "contact mcon 9300" in nominal
    assert "resist (allm1)/metal1 145" in grouped.split("variants (hrhc)\n")[1]
    assert not re.search(r"(resist|contact)\s+\S+\s+\d+\.\d", grouped)


def test_group_whose_lines_scale_apart_fails():
    lines = [(1, "allm1", 125), (2, "allm1", 5)]
    with pytest.raises(metal.MetalError, match="too far apart"):
        metal.layer_groups(lines, 1.05)


def test_tech_without_its_nominal_block_fails():
    with pytest.raises(metal.MetalError, match="no 'variants"):
        metal.resistance_lines("extract\n resist (allm1)/metal1 125\nend\n")
    with pytest.raises(metal.MetalError, match="not in an extract style with variants"):
        metal.grouped_tech("extract\nvariants (),(orig),(si)\n resist (allm1)/metal1 125\nend\n")


def test_garbled_res_ext_fails():
    with pytest.raises(metal.MetalError, match="cannot read"):
        metal.read_res_ext(CASES / "garbled_res.txt")


def test_scaled_extraction_placed_otherwise_fails():
    two = network("two_fingers.spice")
    baseline = ([("f1", 0, 0), ("m", 1, 0)], ["f1", "m"], [])
    moved = ([("f1", 0, 0), ("m", 2, 0)], ["f1", "m"], [])
    with pytest.raises(metal.MetalError, match="placed its nodes differently"):
        metal.matched_values(two, baseline, moved)


def res_ext(path, pieces, renamed=None):
    nodes = sorted({node for first, second, _ in pieces for node in (first, second)})
    lines = ["scale 1000 1 500000"] + [f'rnode "{(renamed or {}).get(node, node)}" 0 0 {number} 0 0' for number, node in enumerate(nodes)]
    lines += [f'resist "{(renamed or {}).get(first, first)}" "{(renamed or {}).get(second, second)}" {ohms:g}' for first, second, ohms in pieces]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_scaled_values_follow_the_nodes_by_place(tmp_path):
    two = network("two_fingers.spice")
    pieces = [("f1", "m", 1.0), ("f2", "m", 3.0), ("m", "p", 0.5)]
    baseline = metal.read_res_ext(res_ext(tmp_path / "base.res.ext", pieces))
    scaled = [("m", "p", 0.55), ("f2", "m", 3.0), ("f1", "m", 1.0)]
    other = metal.read_res_ext(res_ext(tmp_path / "run.res.ext", scaled, {"m": "m.t7"}))
    assert metal.matched_values(two, baseline, other) == pytest.approx([1.0, 3.0, 0.55])


def test_scaled_extraction_missing_or_short_fails(tmp_path):
    two = network("two_fingers.spice")
    pieces = [("f1", "m", 1.0), ("f2", "m", 3.0), ("m", "p", 0.5)]
    baseline = metal.read_res_ext(res_ext(tmp_path / "base.res.ext", pieces))
    with pytest.raises(metal.MetalError, match="cannot read"):
        metal.read_res_ext(tmp_path / "absent.res.ext")
    short = metal.read_res_ext(res_ext(tmp_path / "short.res.ext", pieces[:2] + [("f1", "p", 0.5)]))
    with pytest.raises(metal.MetalError, match="resistors between"):
        metal.matched_values(two, baseline, short)
    more = metal.read_res_ext(res_ext(tmp_path / "more.res.ext", pieces + [("f1", "p", 7.0)]))
    with pytest.raises(metal.MetalError, match="4 resistors and the network 3"):
        metal.matched_values(two, baseline, more)


def test_sensitivity_of_a_garbled_run_fails():
    with pytest.raises(metal.MetalError, match="not positive"):
        metal.sensitivity_parts([1.0, 2.0], [[1.05], [0.0]], [1.05])
    with pytest.raises(metal.MetalError, match="scaled values for 2 resistors and 2 groups"):
        metal.sensitivity_parts([1.0, 2.0], [[1.05], [2.0]], [1.05, 1.05])
    with pytest.raises(metal.MetalError, match="must exceed 1"):
        metal.sensitivity_parts([1.0], [[1.0]], [1.0])


def test_failed_or_garbled_magic_session_fails_the_bench(tmp_path, monkeypatch):
    magic = tmp_path / "rc"
    magic.mkdir()
    pieces = [("f1", "m", 1.0), ("f2", "m", 3.0), ("m", "p", 0.5)]
    res_ext(magic / "flat.res.ext", pieces)
    two = network("two_fingers.spice")
    monkeypatch.setattr(power_stage_metal, "TECH", str(CASES / "grouped.tech"))

    def session(finished, garbled):
        def run(command, cwd, **_):
            for number in range(8):
                res_ext(Path(cwd) / f"run{number}.res.ext", pieces)
            if garbled:
                (Path(cwd) / "run3.res.ext").write_text('rnode "f1" 0 0 zero 0 0\n')
            return subprocess.CompletedProcess(command, 0, "SCRIPT FINISHED" if finished else "Error: no cell", "")
        return run

    monkeypatch.setattr(power_stage_metal.subprocess, "run", session(True, False))
    parts, names, _ = power_stage_metal.scaled_parts(magic, tmp_path, two)
    assert parts.shape == (3, 7) and not parts.any() and names[0] == "diffusion"
    monkeypatch.setattr(power_stage_metal.subprocess, "run", session(False, False))
    with pytest.raises(power_stage_metal.BenchError, match="scaled extractions failed"):
        power_stage_metal.scaled_parts(magic, tmp_path, two)
    monkeypatch.setattr(power_stage_metal.subprocess, "run", session(True, True))
    with pytest.raises(metal.MetalError, match="cannot read"):
        power_stage_metal.scaled_parts(magic, tmp_path, two)


# Finger poly and the gate's port

def test_finger_poly_at_one_and_both_ends():
    assert metal.finger_poly(48.2, 10, 0.5, 120, 1) == pytest.approx(48.2 * 20 / 3 / 120)
    assert metal.finger_poly(48.2, 10, 0.5, 120, 2) == pytest.approx(48.2 * 20 / 3 / 120 / 4)
    with pytest.raises(metal.MetalError):
        metal.finger_poly(48.2, 10, 0.5, 120, 3)


def test_gate_without_its_resistor_starts_at_the_input_label():
    stage = network("stage_no_gate_resistor.spice")
    fingers, ports = power_stage_metal.terminals(stage, NETS)
    assert ports["gate"] == {"p": ["label2x"], "n": ["label3x"]}
    assert ports["drain"] == {"p": ["label7x"], "n": ["label8x"]}
    gate = {side: metal.path(stage, fingers[side]["gate"], ports["gate"][side]).mean for side in "pn"}
    assert gate == pytest.approx({"p": 2.0, "n": 3.0})
    assert metal.worst(gate) == ("n", pytest.approx(3.0))


def test_worse_side_in_both_orders_from_the_stage():
    stage = network("stage.spice")
    fingers, ports = power_stage_metal.terminals(stage, NETS)
    source = {side: metal.path(stage, fingers[side]["source"], ports["source"][side]).mean for side in "pn"}
    assert source == pytest.approx({"p": 1.0, "n": 1.5})
    assert metal.worst(source) == ("n", pytest.approx(1.5))
    assert metal.worst(dict(reversed(list(source.items())))) == ("n", pytest.approx(1.5))


# Whole gate path, finger poly counted once

NAMES = ["poly", "licon to poly", "metal1"]


def finger_parts(stage):
    parts = np.zeros((len(stage.ohms), len(NAMES)))
    for piece, ohms in enumerate(stage.ohms):
        parts[piece, 0 if ohms > 100 else 2] = ohms
    return parts


def test_equal_segments_take_equal_current_at_their_heads():
    heads = network("two_heads.spice")
    found = metal.shared_path(heads, ["f1", "f2"], ["h1", "h2"])
    assert found.mean == pytest.approx(1.0)
    assert found.power.sum() == pytest.approx(found.mean)
    assert metal.path(heads, ["f1", "f2"], ["h1", "h2"]).mean == pytest.approx(0.5)


def test_gate_path_runs_from_the_input_label():
    stage = network("stage.spice")
    _, ports = power_stage_metal.terminals(stage, NETS)
    assert ports["near"] == {"p": ["label2x.t0"], "n": ["label3x.t0"]}
    assert ports["input"] == {"p": ["label2x"], "n": ["label3x"]}
    _, ports = power_stage_metal.terminals(network("stage_no_gate_resistor.spice"), NETS)
    assert ports["near"] == {"p": [], "n": []}


def test_finger_poly_is_counted_once():
    stage = network("finger_gates.spice")
    fingers, ports = power_stage_metal.terminals(stage, NETS)
    under = metal.under_gate(48.2, 10, 0.5)
    assert under == pytest.approx(482.0)
    distributed = 48.2 * 10 / (3 * 0.5) / 2
    gates = {side: power_stage_metal.gate_path(stage, fingers[side]["gate"], ports, side, finger_parts(stage), NAMES,
                                               48.2, (10, 0.5), 1) for side in "pn"}
    gate = gates["p"]
    assert gate.feed_ohm == pytest.approx(0.5)
    assert gate.wiring.mean == pytest.approx(255.5)
    assert gate.lumped == pytest.approx(under / 2)
    assert gate.distributed == pytest.approx(distributed)
    assert gate.total == pytest.approx(0.5 + 255.5 - 241 + distributed)
    assert gate.total < 0.5 + 255.5 + distributed - 200
    assert gates["n"].total == pytest.approx(0.25 + 255.5 - 241 + distributed)
    assert gate.shares == pytest.approx({"poly": 13.25, "metal1": 1.75})
    assert sum(gate.feed_shares.values()) == pytest.approx(gate.feed_ohm)
    assert sum(gate.wiring_shares.values()) == pytest.approx(gate.wiring.mean - gate.lumped)
    assert sum(gate.shares.values()) + gate.distributed == pytest.approx(gate.total)
    assert gate.spread_pct == pytest.approx(100 * 0.5 / (255.5 - 241 + distributed))
    both = power_stage_metal.gate_path(stage, fingers["p"]["gate"], ports, "p", finger_parts(stage), NAMES, 48.2, (10, 0.5), 2)
    assert both.total == pytest.approx(gate.total - distributed * 3 / 4)


def test_finger_piece_short_of_its_under_gate_poly_fails():
    stage = network("finger_gates.spice")
    fingers, ports = power_stage_metal.terminals(stage, NETS)
    parts = finger_parts(stage)
    parts[10] = [300.0, 208.5, 0.0]
    with pytest.raises(metal.MetalError, match="less than the 482 Ohm"):
        power_stage_metal.gate_path(stage, fingers["p"]["gate"], ports, "p", parts, NAMES, 48.2, (10, 0.5), 1)


# Density by layer part

def via_and_plate():
    """A 6 x 6 via3 array under a wide metal4 plate, as under an output column's via4."""
    rows = np.arange(6) * 0.4
    cuts = np.array([[3.0 + x, -13.0 + y, 3.2 + x, -12.8 + y] for x in rows for y in rows])
    return metal.Drawing({(70, 44): cuts, (71, 20): np.array([[1.7, -14.2, 48.7, -10.0]])})


def judge(ohms, row, names, start, end, drawing, dc_ma=0.815, rms_ma=1.2):
    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    return metal.judge(ohms, row, names, np.array(start), np.array(end), drawing, kit, limits, dc_ma, rms_ma, 0.2825)


def test_via_with_a_metal_stub_reads_as_the_via():
    drawing, via = via_and_plate(), 3.41 / 36
    start, end = [3.6, -12.1], [3.6, -12.9]
    found = judge(via + 0.0027, [0.0027, via], ["metal4", "via3"], start, end, drawing)
    assert [(one.layer, one.size) for one in found.read] == [("met4", pytest.approx(0.047 * 0.8 / 0.0027)), ("via3", 36)]
    assert found.worst.layer == "via3"
    assert found.worst.ratio == pytest.approx(0.815 / 36 / (0.48 * 0.2825))
    assert not found.unread

    # Read whole, the piece passes for a narrow metal4 strip far nearer its limit
    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    whole = metal.readings(via + 0.0027, np.array(start), np.array(end), drawing, kit, limits)
    assert ("met4", pytest.approx(0.047 * 0.8 / (via + 0.0027))) in whole


def test_long_metal_of_whole_cuts_reads_as_metal():
    cuts = np.array([[0.1 + 0.32 * n, 0.9, 0.25 + 0.32 * n, 1.05] for n in range(4)])
    drawing = metal.Drawing({(68, 20): np.array([[0.0, 0.0, 10.0, 2.0]]), (68, 44): cuts})
    start, end = [0.0, 1.0], [10.0, 1.0]
    found = judge(4.5 / 4, [4.5 / 4, 0.0], ["metal1", "via1"], start, end, drawing, 0.5, 0.5)
    assert [(one.layer, one.size) for one in found.read] == [("met1", pytest.approx(0.125 * 10 / 1.125))]
    assert not found.unread

    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    assert ("via1", 4) in metal.readings(1.125, np.array(start), np.array(end), drawing, kit, limits)


def test_part_that_fits_no_drawing_is_kept():
    drawing = via_and_plate()
    found = judge(0.0103, [0.008, 0.0023], ["metal4", "via3"], [3.6, -12.1], [3.6, -12.9], drawing, 0.3, 0.3)
    assert [one.layer for one in found.read] == ["met4"]
    assert found.unread == [("via3", 0.0023, pytest.approx(0.3 / (0.48 * 0.2825)))]

    # 302 cuts where 36 are drawn, and a part that moves against its group
    negative = judge(0.0103, [0.0113, -0.001], ["via3", "metal4"], [3.6, -12.1], [3.6, -12.9], drawing, 0.3, 0.3)
    assert not negative.read
    assert [(layer, ohms) for layer, ohms, _ in negative.unread] == [("via3", 0.0113), ("met4", -0.001)]


def test_parts_in_layers_without_a_limit_are_not_read():
    found = judge(10.3, [0.9, 9.4], ["li1", "diffusion contact"], [0.0, 0.0], [0.0, 1.0], via_and_plate())
    assert found.parts == [("li1", 0.9), ("diffusion contact", 9.4)]
    assert not found.read and not found.unread


def test_garbled_part_record_fails():
    drawing = via_and_plate()
    with pytest.raises(metal.MetalError, match="garbled part record"):
        judge(0.0974, [0.0027, float("nan")], ["metal4", "via3"], [3.6, -12.1], [3.6, -12.9], drawing)
    with pytest.raises(metal.MetalError, match="garbled part record"):
        judge(0.0974, [0.0027, 0.0947], ["metal4"], [3.6, -12.1], [3.6, -12.9], drawing)
    with pytest.raises(metal.MetalError, match="garbled part record"):
        judge(0.0974, [0.0027, 0.0947], ["via3", "via3"], [3.6, -12.1], [3.6, -12.9], drawing)
