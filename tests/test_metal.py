import math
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
    shapes = {(68, 20): np.array([[0.0, 0.0, 10.0, 2.0]])}
    start, end = np.array([0.0, 1.0]), np.array([10.0, 1.0])
    assert metal.readings(1.25, start, end, shapes, kit, limits) == [("met1", pytest.approx(1.0))]
    assert metal.readings(0.625, start, end, shapes, kit, limits) == [("met1", pytest.approx(2.0))]
    assert metal.readings(0.3125, start, end, shapes, kit, limits) == []


def test_via_cuts_from_resistance():
    kit = metal.read_tech(CASES / "tech.tech")
    limits = metal.read_lef_limits(CASES / "limits.tlef")
    shapes = {(71, 44): np.array([[0.0, 0.0, 0.8, 0.8]])}
    point = np.array([0.4, 0.4])
    assert metal.readings(0.19, point, point, shapes, kit, limits) == [("via4", 2)]
    assert metal.readings(0.19, point + 5, point + 5, shapes, kit, limits) == []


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
    shares = metal.shares(found.power, parts, ["metal1", "via1"])
    assert shares == pytest.approx({"metal1": 1.0, "via1": 0.5})
    assert sum(shares.values()) == pytest.approx(found.mean, rel=1e-12)


def test_shares_follow_the_fed_side():
    fingers = network("two_fingers.spice")
    alone = metal.path(fingers, ["f2"], ["p"])
    assert alone.mean == pytest.approx(3.5)
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.0, 0.5]])
    assert metal.shares(alone.power, parts, ["metal1", "via1"]) == pytest.approx({"metal1": 3.0, "via1": 0.5})


def test_unclassified_power_is_kept():
    fingers = network("two_fingers.spice")
    found = metal.path(fingers, ["f1", "f2"], ["p"])
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.0, 0.0]])
    shares = metal.shares(found.power, parts, ["metal1", "via1"])
    assert shares == pytest.approx({"metal1": 1.0, "unclassified": 0.5})


def test_split_resistor_shares_its_power():
    fingers = network("two_fingers.spice")
    found = metal.path(fingers, ["f1", "f2"], ["p"])
    parts = np.array([[1.0, 0.0], [3.0, 0.0], [0.1, 0.4]])
    assert metal.shares(found.power, parts, ["li1", "mcon"]) == pytest.approx({"li1": 1.1, "mcon": 0.4})


# Layers from labelled extractions

def labelled(parts, factors):
    return parts.sum(axis=1), parts @ factors.T


def test_single_and_mixed_resistors_are_decoded():
    factors = metal.label_factors(5)
    parts = np.array([[0.25, 0, 0, 0, 0], [0, 508.5, 152.0, 0, 0], [0, 0.2, 0, 0.3, 0.04], [0, 0, 0, 0, 7.0]])
    ohms, values = labelled(parts, factors)
    assert metal.decompose(ohms, values, factors) == pytest.approx(parts, rel=1e-6, abs=1e-9)


def test_parallel_pieces_stay_unclassified():
    factors = metal.label_factors(5)
    first, second = np.array([1.0, 0, 0, 0, 0]), np.array([0, 0, 2.0, 0, 0])
    ohms = np.array([2 / 3])
    values = np.array([[1 / (1 / (first @ row) + 1 / (second @ row)) for row in factors]])
    assert not metal.decompose(ohms, values, factors).any()


def test_labelled_tech_scales_the_nominal_lines_only():
    text = "extract\n variants (),(orig),(si)\n resist (allm1)/metal1  125\n contact mcon  9300\n variants (hrhc)\n resist (allm1)/metal1  145\nend\n"
    lines = metal.resistance_lines(text)
    assert [(types, value) for _, types, value in lines] == [("allm1", 125), ("mcon", 9300)]
    scaled = metal.labelled_tech(text, [3, 7])
    assert "resist (allm1)/metal1  375" in scaled and "contact mcon  65100" in scaled
    assert "resist (allm1)/metal1  145" in scaled
    assert [metal.layer_name(types) for _, types, _ in lines] == ["metal1", "mcon"]


def test_tech_without_its_nominal_block_fails():
    with pytest.raises(metal.MetalError, match="no 'variants"):
        metal.resistance_lines("extract\n resist (allm1)/metal1 125\nend\n")


def test_garbled_res_ext_fails():
    with pytest.raises(metal.MetalError, match="cannot read"):
        metal.read_res_ext(CASES / "garbled_res.txt")


def test_labelled_extraction_placed_otherwise_fails():
    two = network("two_fingers.spice")
    baseline = ([("f1", 0, 0), ("m", 1, 0)], ["f1", "m"], [])
    moved = ([("f1", 0, 0), ("m", 2, 0)], ["f1", "m"], [])
    with pytest.raises(metal.MetalError, match="placed its nodes differently"):
        metal.labelled_values(two, baseline, moved)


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
