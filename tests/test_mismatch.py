import cmath
import math

import numpy as np
import pytest

from pirouette_pa import power
from pirouette_pa.mismatch import (MismatchPoint, measure_mismatch, reflection_at_input,
                                   summarize, terminations)
from pirouette_pa.records import RecordError

TONE_HZ = 2.44e9
REMOVAL_S = 25e-9
RING_START_S = 28e-9
DRAINS = ["v(drain_p)", "v(drain_n)"]
GATES = ["v(gate_p)", "v(gate_n)"]
SUPPLIES = {"i(vvdd)": 2.5}


def input_impedance(load_ohm, delay_s, frequency, line_ohm=50.0):
    tangent = math.tan(2 * math.pi * frequency * delay_s)
    return line_ohm * (load_ohm + 1j * line_ohm * tangent) / (line_ohm + 1j * load_ohm * tangent)


def test_reflection_against_the_line_equation():
    for load_ohm in (150.0, 25.0):
        for delay_s in (0.0, 10e-12, 51.2e-12, 80e-12):
            impedance = input_impedance(load_ohm, delay_s, TONE_HZ)
            expected = (impedance - 50) / (impedance + 50)
            assert abs(reflection_at_input(load_ohm, delay_s, TONE_HZ) - expected) < 1e-12


def test_eight_phases_45_degrees_apart():
    for vswr in (2, 3):
        loads = terminations(vswr, TONE_HZ)
        assert len(loads) == 8
        reflections = [reflection_at_input(load.load_ohm, load.delay_s, TONE_HZ) for load in loads]
        assert np.allclose(np.abs(reflections), (vswr - 1) / (vswr + 1))
        phases = sorted(round(math.degrees(cmath.phase(value))) % 360 for value in reflections)
        assert phases == list(range(0, 360, 45))
        assert {load.load_ohm for load in loads} == {50.0 * vswr, 50.0 / vswr}
        assert max(load.delay_s for load in loads) < 0.25 / TONE_HZ
    with pytest.raises(ValueError):
        terminations(1, TONE_HZ)


def transient(load_amplitude=3.0, drain_amplitude=2.0, ring_amplitude=0.01, supply_a=0.05,
              stop=30e-9, decay_s=math.inf):
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    drive = np.where(time <= REMOVAL_S, 1.0,
                     np.clip(1 - (time - REMOVAL_S) * TONE_HZ, 0.0, 1.0))
    tone = np.sin(2 * np.pi * TONE_HZ * time)
    ring = (np.where(time > REMOVAL_S + 1 / TONE_HZ, ring_amplitude, 0.0)
            * np.exp(-np.clip(time - RING_START_S, 0, None) / decay_s) * np.sin(2 * np.pi * 3e9 * time))
    differential = drain_amplitude * drive * tone + ring
    traces = {
        "v(load)": load_amplitude * drive * tone,
        "i(vvdd)": np.full_like(time, -supply_a),
        "v(drain_p)": 2.5 + differential / 2,
        "v(drain_n)": 2.5 - differential / 2 - 0.3 * (time > REMOVAL_S + 1 / TONE_HZ),
        "v(gate_p)": 0.6 - 0.2 * drive * tone,
        "v(gate_n)": 0.6 + 0.2 * drive * tone,
    }
    return time, traces


def measure(time, traces, load_ohm=150.0, input_dbm=0.0):
    return measure_mismatch(time, traces, input_dbm, "v(load)", load_ohm, SUPPLIES, DRAINS, GATES,
                            REMOVAL_S, RING_START_S, TONE_HZ, 12)


def test_known_transient():
    time, traces = transient()
    point = measure(time, traces)
    assert point.delivered_dbm == pytest.approx(power.dbm(3.0**2 / (2 * 150)), abs=1e-3)
    assert point.supply_w == pytest.approx(0.125, rel=1e-6)
    assert point.pae == pytest.approx((0.03 - 1e-3) / 0.125, rel=1e-3)
    assert point.peak_vds_v == pytest.approx(3.5, abs=2e-3)
    assert point.peak_vdg_v == pytest.approx(3.5 - 0.4, abs=2e-3)
    assert abs(point.drift_db) < 1e-3
    assert point.driven_swing_v == pytest.approx(2.0, abs=1e-3)

    # an offset left on one drain after removal does not count as ringing
    assert point.ring_ratio == pytest.approx(0.01 / 2.0, rel=0.02)
    assert point.late_ratio == pytest.approx(0.01 / 2.0, rel=0.02)


def test_decaying_ringing():
    time, traces = transient(ring_amplitude=0.1, decay_s=1e-9)
    point = measure(time, traces)

    # the half peak-to-peak spans one half cycle of the 3 GHz ring, over which it decays by 15%
    assert 0.05 * math.exp(-1 / 6) * 0.98 < point.ring_ratio < 0.05
    assert point.late_ratio / point.ring_ratio == pytest.approx(math.exp(-1), rel=0.02)


def test_load_resistance_scales_power():
    time, traces = transient()
    high = measure(time, traces, load_ohm=100.0)
    low = measure(time, traces, load_ohm=50.0)
    assert low.delivered_dbm - high.delivered_dbm == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_ringing_is_taken_after_removal():
    time, traces = transient(ring_amplitude=0.5)
    point = measure(time, traces)
    assert point.ring_ratio == pytest.approx(0.25, rel=0.02)
    with pytest.raises(RecordError):
        measure_mismatch(time, traces, 0.0, "v(load)", 150.0, SUPPLIES, DRAINS, GATES,
                         RING_START_S, REMOVAL_S, TONE_HZ, 12)


def test_short_or_garbled_record_fails():
    time, traces = transient(stop=27e-9)
    with pytest.raises(RecordError):
        measure(time, traces)

    time, traces = transient()
    traces["v(load)"][len(time) // 2] = math.nan
    with pytest.raises(RecordError):
        measure(time, traces)

    time, traces = transient()
    traces["v(drain_p)"] = traces["v(drain_p)"][:-10]
    with pytest.raises(RecordError):
        measure(time, traces)


def point(delivered_dbm, supply_w=0.1, peak_vds_v=4.0, peak_vdg_v=3.5, drift_db=0.0, ring_v=1e-3):
    return MismatchPoint(0.0, delivered_dbm, supply_w, peak_vds_v, peak_vdg_v, drift_db, 2.0, ring_v,
                         ring_v / 2)


def test_summary_picks_extremes_in_either_order():
    first = point(13.0, peak_vds_v=4.9, peak_vdg_v=3.0, drift_db=-0.05, ring_v=4e-3)
    second = point(14.5, supply_w=0.2, peak_vds_v=4.1, peak_vdg_v=3.9, drift_db=0.01, ring_v=1e-3)
    for points in ([first, second], [second, first]):
        figures = summarize(points, 14.0, "vswr3")
        assert figures["pout_change_min_db_vswr3"] == pytest.approx(-1.0)
        assert figures["pout_change_max_db_vswr3"] == pytest.approx(0.5)
        assert figures["pae_min_pct_vswr3"] == pytest.approx(100 * (power.watts(14.5) - 1e-3) / 0.2)
        assert figures["pae_max_pct_vswr3"] == pytest.approx(100 * (power.watts(13.0) - 1e-3) / 0.1)
        assert figures["peak_vds_max_v_vswr3"] == 4.9
        assert figures["peak_vdg_max_v_vswr3"] == 3.9
        assert figures["ring_ratio_max_vswr3"] == pytest.approx(2e-3)
        assert figures["ring_late_ratio_max_vswr3"] == pytest.approx(1e-3)
        assert figures["drift_max_db_vswr3"] == pytest.approx(0.05)


def test_summary_of_an_unmeasured_phase_is_nan():
    figures = summarize([point(13.0), None], 14.0, "vswr2")
    assert all(math.isnan(value) for value in figures.values())
    figures = summarize([point(13.0), point(13.5, supply_w=0.0)], 14.0, "vswr2")
    assert math.isnan(figures["pae_min_pct_vswr2"])
    assert figures["pout_change_min_db_vswr2"] == pytest.approx(-1.0)
