import math
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pirouette_pa import drive_budget
from pirouette_pa.power import Window
from pirouette_pa.records import RecordError, read_transient
from pirouette_pa.single_tone import (TONE_HZ, BudgetVectors, Budget, Point, budget_figures,
                                      measure_budget)

CASES = Path(__file__).resolve().parent / "cases" / "drive_budget"
OMEGA = 2 * np.pi * TONE_HZ
STOP = 6e-9
PORTS = {"in_p": "in_p", "in_n": "in_n", "out_p": "out_p", "out_n": "out_n"}


def names(instances):
    return {instance.name for instance in instances}


def test_reader_books_each_branch():
    cell = drive_budget.read_cell(CASES / "kit_lines.spice")
    assert cell.ports == ["in_p", "in_n", "out_p", "out_n", "vss"]
    assert cell.params == [".param gate_res_length=0.6"]
    mosfet = next(instance for instance in cell.instances if instance.name == "XM1")
    assert mosfet.nets == ["out_p", "gate_p", "vss", "vss"]
    assert "pd='2*int" in mosfet.line

    series, across, neutralization, shunt = drive_budget.branches(cell)
    assert not shunt.instances
    assert names(series.instances) == {"XR1", "XR2", "X24"}
    assert names(across.instances) == {"X154"}
    assert names(neutralization.instances) == {"X105", "X238", "Cw1"}
    assert series.counted == ("in_p", "gate_p", "in_n", "gate_n")
    assert neutralization.counted == ("gate_p", "gate_n")


def test_drain_shunt_is_booked_and_drawn_series_may_be_absent(tmp_path):
    text = (CASES / "kit_lines.spice").read_text()
    kept = [line for line in text.splitlines()
            if not (line.startswith("X") and "res_high_po_5p73" in line and "in_" in line)]
    kept.insert(kept.index(".ends pa_power_stage"), "Xshunt out_n out_p vss sky130_fd_pr__res_high_po_1p41 l=7")
    netlist = tmp_path / "shunt.spice"
    netlist.write_text("\n".join(kept) + "\n")
    series, across, neutralization, shunt = drive_budget.branches(drive_budget.read_cell(netlist))
    assert not series.instances
    assert names(shunt.instances) == {"Xshunt"}
    assert shunt.counted == ("out_p", "out_n")

    probes = drive_budget.probes(drive_budget.read_cell(netlist), lambda net: net, "0")
    assert probes.pairs["series"] == []
    assert "budget_series" not in probes.text
    assert [volts for volts, _ in probes.pairs["drain_shunt"]] == ["v(out_p)", "v(out_n)"]


def test_unbooked_resistor_fails():
    cell = drive_budget.read_cell(CASES / "unbooked.spice")
    with pytest.raises(RecordError, match="rleak .* belongs to no branch"):
        drive_budget.branches(cell)


def test_stage_without_a_neutralization_capacitor_fails(tmp_path):
    text = (CASES / "stage.spice").read_text()
    netlist = tmp_path / "stage.spice"
    netlist.write_text(text.replace("cn_n cap_top_n gate_p 1p\n", ""))
    with pytest.raises(RecordError, match="no neutralization capacitor on cap_top_n"):
        drive_budget.branches(drive_budget.read_cell(netlist))


def test_missing_cut_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(RecordError, match="no such netlist"):
        drive_budget.read_cell(tmp_path / "none.spice")

    text = (CASES / "kit_lines.spice").read_text()
    cut = tmp_path / "cut.spice"
    cut.write_text(text.split(".ends pa_power_stage")[0])
    with pytest.raises(RecordError, match="no complete subcircuit"):
        drive_budget.read_cell(cut)

    other = tmp_path / "other.spice"
    other.write_text(text.replace("pa_power_stage", "pa_driver"))
    with pytest.raises(RecordError, match="no complete subcircuit pa_power_stage"):
        drive_budget.read_cell(other)

    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("X154 gate_p gate_n vss sky130_fd_pr__res_high_po_1p41 l=0.6",
                                    "X154 l=0.6"))
    with pytest.raises(RecordError, match="X154 has no nets"):
        drive_budget.read_cell(garbled)


def test_port_without_a_node_fails():
    cell = drive_budget.read_cell(CASES / "stage.spice")
    with pytest.raises(RecordError, match="port out_n has no node"):
        drive_budget.node_of_stage(cell, {key: PORTS[key] for key in ("in_p", "in_n", "out_p")},
                                   "xstage")


DECK = """\
* drive budget copies beside a stand-in stage
.include {stage}
.subckt device_input a b
r1 a b 50
.ends device_input

vsource_p source_p 0 sin(0 1.0 {tone} 0 0 0)
vsource_n source_n 0 sin(0 0.7 {tone} 0 0 170)
rsource_p source_p in_p 10
rsource_n source_n in_n 10
vout_p out_p 0 sin(0 2.0 {tone} 0 0 150)
vout_n out_n 0 sin(0 1.5 {tone} 0 0 -40)
xstage in_p in_n out_p out_n 0 pa_power_stage
{probes}
.tran 1e-12 {stop} 0 1e-12
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata record.txt {vectors}
.endc
.end
"""

NODES = ["v(in_p)", "v(in_n)", "v(source_p)", "v(source_n)", "v(xstage.gate_p)",
         "v(xstage.gate_n)", "v(xstage.cap_top_p)", "v(xstage.cap_top_n)"]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("budget")
    cell = drive_budget.read_cell(CASES / "stage.spice")
    copies = drive_budget.probes(cell, drive_budget.node_of_stage(cell, PORTS, "xstage"), "0")
    vectors = list(dict.fromkeys(NODES + copies.vectors))
    deck = folder / "budget.sp"
    deck.write_text(DECK.format(stage=CASES / "stage.spice", tone=TONE_HZ, probes=copies.text,
                                stop=STOP, vectors=" ".join(vectors)))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    time, traces = read_transient(folder / "record.txt", vectors)
    window = Window(time, TONE_HZ, 12, stop=STOP)
    phasors = {name: window.phasor(traces[name]) for name in NODES}
    return window, traces, copies, phasors


def test_copies_take_each_branch_power(simulated):
    window, traces, copies, v = simulated

    def power(branch):
        return drive_budget.branch_power(window, traces, copies.pairs[branch])

    gate_p, gate_n = v["v(xstage.gate_p)"], v["v(xstage.gate_n)"]
    series = (abs(v["v(in_p)"] - gate_p) ** 2 + abs(v["v(in_n)"] - gate_n) ** 2) / (2 * 12)
    assert power("series") == pytest.approx(series, rel=1e-3)
    assert power("gate_to_gate") == pytest.approx(abs(gate_p - gate_n) ** 2 / (2 * 400), rel=1e-3)

    # cn_n carries jwC (gate_p - cap_top_n) away from gate_p, cn_p likewise from gate_n
    neutralization = 0.0
    for gate, top in ((gate_p, v["v(xstage.cap_top_n)"]), (gate_n, v["v(xstage.cap_top_p)"])):
        neutralization += 0.5 * np.real(gate * np.conj(1j * OMEGA * 1e-12 * (gate - top)))
    assert power("neutralization") == pytest.approx(neutralization, rel=1e-3)
    assert abs(neutralization) > 0.05 * power("series")

    # what the inputs take is the branches and the devices' 50 Ohm loads
    taken = 0.0
    for side in "pn":
        volts = v[f"v(in_{side})"]
        taken += 0.5 * np.real(volts * np.conj((v[f"v(source_{side})"] - volts) / 10))
    devices = (abs(gate_p) ** 2 + abs(gate_n) ** 2) / (2 * 50)
    assert taken == pytest.approx(power("series") + power("gate_to_gate") + neutralization + devices,
                                  rel=2e-3)


def uneven_time(stop=25e-9, seed=5):
    steps = np.random.default_rng(seed).uniform(0.3e-12, 6e-12, int(stop / 0.3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


VECTORS = BudgetVectors(
    driver_feeds=[("v(k_p)", "i(k_p)"), ("v(k_n)", "i(k_n)")],
    drain_feeds=[("v(d_p)", "i(d_p)"), ("v(d_n)", "i(d_n)")],
    stage_supply="i(tap)", driver_supply="i(feed)",
    branches={"series": [("v(in_p)", "i(series_p)"), ("v(in_n)", "i(series_n)")],
              "gate_to_gate": [("v(in_p)", "i(across)")],
              "neutralization": [("v(in_p)", "i(neutral)")]})
GATE_FEEDS = [("v(in_p)", "i(in_p)"), ("v(in_n)", "i(in_n)")]


def budget_traces(time):
    def wave(amplitude, phase=0.0, harmonic=1):
        return amplitude * np.cos(harmonic * OMEGA * time + phase)

    return {
        # 1.6 V at the tone, 2nd at -40 dBc and 3rd at 20 log(0.056 / 1.6)
        "v(rf_out)": wave(1.6) + wave(0.016, 0.7, 2) + wave(0.056, -1.2, 3),
        # driver: 2.4 V dc, 1.2 V and 10 mA at the tone 0.5 rad apart, dc current in
        "v(k_p)": 2.4 + wave(1.2), "i(k_p)": -5.5e-3 + wave(10e-3, -0.5) + wave(3e-3, 0.2, 2),
        "v(k_n)": 2.4 - wave(1.2), "i(k_n)": -5.5e-3 - wave(10e-3, -0.5) + wave(3e-3, 0.2, 2),
        # drains: 1.5 V and 40 mA in phase on each side
        "v(d_p)": 2.25 + wave(1.5), "i(d_p)": -0.015 + wave(0.04),
        "v(d_n)": 2.25 - wave(1.5), "i(d_n)": -0.015 - wave(0.04),
        "i(tap)": -0.03 + wave(1e-3, 0.0, 2), "i(feed)": np.full_like(time, -0.011),
        # inputs: 0.5 V and 12 mA in phase, 3 mW each side
        "v(in_p)": 0.9 + wave(0.5), "i(in_p)": wave(12e-3),
        "v(in_n)": 0.9 - wave(0.5), "i(in_n)": -wave(12e-3),
        # copies' source currents: 2 mW and 1.5 mW into the series copies, 1 mW
        # into the gate-to-gate copy and 0.5 mW out of the neutralization copy
        "i(series_p)": -wave(8e-3), "i(series_n)": wave(6e-3),
        "i(across)": -wave(4e-3), "i(neutral)": wave(2e-3),
    }


def test_budget_of_a_known_record():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=25e-9)
    spent = measure_budget(window, budget_traces(time), VECTORS, GATE_FEEDS, "v(rf_out)")

    driver_w = 2 * 0.5 * 1.2 * 10e-3 * math.cos(0.5)
    assert spent.driver_dbm == pytest.approx(10 * math.log10(driver_w / 1e-3), abs=1e-3)
    assert spent.stage_input_dbm == pytest.approx(10 * math.log10(6.0), abs=1e-3)
    assert spent.stage_output_dbm == pytest.approx(10 * math.log10(60.0), abs=1e-3)
    assert spent.branch_mw["series"] == pytest.approx(3.5, rel=1e-4)
    assert spent.branch_mw["gate_to_gate"] == pytest.approx(1.0, rel=1e-4)
    assert spent.branch_mw["neutralization"] == pytest.approx(-0.5, rel=1e-4)
    assert spent.devices_mw == pytest.approx(6.0 - 3.5 - 1.0 + 0.5, rel=1e-4)
    assert spent.power_stage_idd_a == pytest.approx(0.03, rel=1e-4)
    assert spent.driver_idd_a == pytest.approx(0.011, rel=1e-4)
    assert spent.harmonic2_dbc == pytest.approx(-40.0, abs=0.01)
    assert spent.harmonic3_dbc == pytest.approx(20 * math.log10(0.056 / 1.6), abs=0.01)


def test_missing_or_garbled_vector_fails():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=25e-9)
    traces = budget_traces(time)
    del traces["i(neutral)"]
    with pytest.raises(RecordError, match=r"no vector i\(neutral\)"):
        measure_budget(window, traces, VECTORS, GATE_FEEDS, "v(rf_out)")

    traces = budget_traces(time)
    traces["i(k_n)"][len(time) - 40] = math.nan
    with pytest.raises(RecordError, match="non-finite"):
        measure_budget(window, traces, VECTORS, GATE_FEEDS, "v(rf_out)")


def test_harmonic_beyond_the_grid_fails():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=25e-9)
    with pytest.raises(ValueError, match="does not fit"):
        window.phasor(np.cos(OMEGA * time), 128)
    with pytest.raises(ValueError, match="does not fit"):
        window.phasor(np.cos(OMEGA * time), 0)


def search_at(input_dbm, driver_dbm, budget=True):
    spent = Budget(driver_dbm, 9.0, 16.0, {"series": 4.0, "gate_to_gate": 1.0, "neutralization": -1.0},
                   0.03, 0.011, -70.0, -28.0) if budget else None
    point = Point(input_dbm, input_dbm + 18.0, 0.1, 0.04, 4.0, 3.0, 0.0, budget=spent)
    return SimpleNamespace(reached=SimpleNamespace(result=point))


@pytest.mark.parametrize("high_driver_dbm, expected", [(14.5, 1.5), (17.5, -1.5)])
def test_driver_compression_sign(high_driver_dbm, expected):
    # driver gain is 20 dB at the low point and 18.5 or 21.5 dB at the high one
    figures = budget_figures(search_at(-14.0, 6.0), search_at(-4.0, high_driver_dbm))
    assert figures["driver_compression_db"] == pytest.approx(expected)
    assert figures["interstage_loss_db"] == pytest.approx(high_driver_dbm - 9.0)
    assert figures["stage_gain_db"] == pytest.approx(7.0)
    assert figures["stage_devices_mw"] == pytest.approx(10 ** 0.9 - 4.0)
    assert figures["harmonic3_dbc"] == -28.0


def test_figures_of_unreached_and_unmeasured_points():
    missing = SimpleNamespace(reached=None)
    figures = budget_figures(search_at(-14.0, 6.0), missing)
    assert all(math.isnan(value) for value in figures.values())
    with pytest.raises(ValueError, match="no drive budget"):
        budget_figures(search_at(-14.0, 6.0, budget=False), search_at(-4.0, 14.5))


def test_path_losses_between_pins_and_feeds():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=25e-9)
    traces = budget_traces(time)

    # 0.1 V of the gate feeds' 0.5 V drops in the gate paths (1.2 mW of the 6 mW),
    # and the drain pins stand 0.15 V above the drain feeds (6 of 66 mW)
    traces |= {"v(pin_p)": 0.9 + 0.4 * np.cos(OMEGA * time), "v(pin_n)": 0.9 - 0.4 * np.cos(OMEGA * time),
               "v(top_p)": 2.25 + 1.65 * np.cos(OMEGA * time), "v(top_n)": 2.25 - 1.65 * np.cos(OMEGA * time)}
    vectors = BudgetVectors(VECTORS.driver_feeds, VECTORS.drain_feeds, VECTORS.stage_supply,
                            VECTORS.driver_supply, VECTORS.branches | {"drain_shunt": []},
                            gate_pins=[("v(pin_p)", "i(in_p)"), ("v(pin_n)", "i(in_n)")],
                            drain_pins=[("v(top_p)", "i(d_p)"), ("v(top_n)", "i(d_n)")])
    spent = measure_budget(window, traces, vectors, GATE_FEEDS, "v(rf_out)")
    assert spent.gate_path_mw == pytest.approx(1.2, rel=1e-3)
    assert spent.drain_path_mw == pytest.approx(6.0, rel=1e-3)
    assert spent.branch_mw["drain_shunt"] == 0.0
    assert spent.devices_mw == pytest.approx(6.0 - 3.5 - 1.0 + 0.5 - 1.2, rel=1e-4)

    # pins swapped with the feeds: the losses change sign
    swapped = BudgetVectors(VECTORS.driver_feeds, vectors.drain_pins, VECTORS.stage_supply,
                            VECTORS.driver_supply, VECTORS.branches,
                            gate_pins=GATE_FEEDS, drain_pins=VECTORS.drain_feeds)
    spent = measure_budget(window, traces, swapped, vectors.gate_pins, "v(rf_out)")
    assert spent.gate_path_mw == pytest.approx(-1.2, rel=1e-3)
    assert spent.drain_path_mw == pytest.approx(-6.0, rel=1e-3)
