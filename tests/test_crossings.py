import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"

specification = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)


CASE_FILES = {"spice/pa_core.spice": CASES / "pa_core.spice",
              "spice/pa_top.spice": CASES / "pa_top.spice",
              "pirouette_pa/tone_bench.py": CASES / "tone_bench.py",
              "benches/ringing.sp": CASES / "ringing.sp"}


def case_tree(tree, files=CASE_FILES):
    for name, source in files.items():
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, tree / name)
    return tree


def element_values(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "lr":
            values[words[0]] = crossings.spice_number(words[3])
    return values


def test_spice_number():
    assert crossings.spice_number("0.5n") == pytest.approx(0.5e-9)
    assert crossings.spice_number("150p") == pytest.approx(0.15e-9)
    assert crossings.spice_number("6") == 6.0
    with pytest.raises(RuntimeError):
        crossings.spice_number("1nH")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_leads_scale_core_and_top(tmp_path, factor):
    tree = case_tree(tmp_path)
    detail = crossings.lead_edit(factor)(tree)
    core = element_values(tree / "spice" / "pa_core.spice")
    top = element_values(tree / "spice" / "pa_top.spice")
    assert core["lin_p"] == pytest.approx(0.1e-9 * factor)
    assert core["ldrv_p"] == pytest.approx(0.15e-9 * factor)
    assert core["lfeed"] == pytest.approx(0.4e-9 * factor)
    assert top["lsupply"] == pytest.approx(0.25e-9 * factor)
    assert core["rin_p"] == pytest.approx(0.1)
    assert top["rsupply"] == pytest.approx(0.1)
    assert "lp=9n ls=2.55n" in (tree / "spice" / "pa_core.spice").read_text()
    assert f"lsupply {0.25 * factor:g}n" in detail


def test_leads_fail_without_an_inductor_in_top(tmp_path):
    tree = case_tree(tmp_path)
    top = tree / "spice" / "pa_top.spice"
    top.write_text(top.read_text().replace("lsupply out_tap supply_lead 0.25n\n", ""))
    with pytest.raises(RuntimeError, match="pa_top.spice has no inductor"):
        crossings.lead_edit(2.0)(tree)


def test_supply_leads_set_not_scaled(tmp_path):
    tree = case_tree(tmp_path)
    detail = crossings.supply_lead_edit(1e-9)(tree)
    core = element_values(tree / "spice" / "pa_core.spice")
    top = element_values(tree / "spice" / "pa_top.spice")
    assert core["lfeed"] == pytest.approx(1e-9)
    assert top["lsupply"] == pytest.approx(1e-9)
    assert core["lin_p"] == pytest.approx(0.1e-9)
    assert core["ldrv_p"] == pytest.approx(0.15e-9)
    assert "lfeed 1n (0.4n as drawn)" in detail
    assert "lsupply 1n (0.25n as drawn)" in detail


@pytest.mark.parametrize("text", ["", "lsupply out_tap supply_lead 0.25n\nlsupply a b 1n\n"])
def test_supply_leads_need_exactly_one(tmp_path, text):
    tree = case_tree(tmp_path)
    top = tree / "spice" / "pa_top.spice"
    top.write_text(top.read_text().replace("lsupply out_tap supply_lead 0.25n\n", text))
    with pytest.raises(RuntimeError, match="lsupply"):
        crossings.supply_lead_edit(1e-9)(tree)


def test_ground_lead_set(tmp_path):
    tree = case_tree(tmp_path)
    crossings.ground_lead_edit(0.1e-9)(tree)
    namespace = {}
    exec((tree / "pirouette_pa" / "tone_bench.py").read_text(), namespace)
    assert namespace["ToneBench"].ground_lead_h == pytest.approx(0.1e-9)
    deck = (tree / "benches" / "ringing.sp").read_text()
    assert "\nxdut rf_in rf_out vdd vss_macro vdd_logic iref" in deck
    assert "\nlground vss_macro 0 1e-10\n" in deck
    assert "rload rf_out 0 50" in deck


def test_ground_lead_fails_without_the_ringing_instance(tmp_path):
    tree = case_tree(tmp_path)
    deck = tree / "benches" / "ringing.sp"
    deck.write_text(deck.read_text().replace("xdut rf_in rf_out vdd 0", "xdut rf_in rf_out vdd vss"))
    with pytest.raises(RuntimeError, match="expected 1 matches"):
        crossings.ground_lead_edit(0.1e-9)(tree)


def test_ground_lead_fails_on_another_default(tmp_path):
    tree = case_tree(tmp_path)
    bench = tree / "pirouette_pa" / "tone_bench.py"
    bench.write_text(bench.read_text().replace("ground_lead_h = 0.0", "ground_lead_h = 0"))
    with pytest.raises(RuntimeError, match="expected 1 matches"):
        crossings.ground_lead_edit(0.1e-9)(tree)


def test_edits_apply_to_this_tree(tmp_path):
    for index, edit in enumerate([crossings.lead_edit(2.0), crossings.supply_lead_edit(1e-9),
                                  crossings.ground_lead_edit(0.1e-9)]):
        edit(case_tree(tmp_path / str(index), {name: ROOT / name for name in CASE_FILES}))


def test_drawn_benches_cover_every_variant():
    benches = crossings.drawn_benches(crossings.variants())
    assert benches == ["stability", "large_signal", "ringing"]
    names = {variant.name: variant.benches for variant in crossings.variants()}
    assert names["supply_leads_1n"] == ["stability", "large_signal", "ringing"]
    assert names["ground_lead_0p1n"] == ["large_signal", "ringing"]


def test_crossings_come_from_the_configuration_without_tt():
    config = {"corner": [
        {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27, "params": {"vdd_logic": 1.8}},
        {"name": "cold_low", "process": "ss", "vdd": 2.25, "temp": -40, "res": "low", "cap": "low",
         "params": {"vdd_logic": 1.62}},
        {"name": "hot_mixed", "process": "ff", "vdd": 2.75, "temp": 125, "res": "high", "cap": "low",
         "params": {"vdd_logic": 1.98}},
    ]}
    crossings_found = crossings.read_crossings(config)
    assert list(crossings_found) == ["cold_low", "hot_mixed"]
    assert crossings_found["cold_low"] == "ss, res and cap low, 2.25 V, -40 C, vdd_logic 1.62 V"
    assert crossings_found["hot_mixed"] == "ff, res high, cap low, 2.75 V, 125 C, vdd_logic 1.98 V"


def test_a_crossing_without_vdd_logic_fails():
    config = {"corner": [{"name": "cold_low", "process": "ss", "vdd": 2.25, "temp": -40,
                          "res": "low", "cap": "low"}]}
    with pytest.raises(KeyError):
        crossings.read_crossings(config)
