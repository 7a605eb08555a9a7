import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pirouette_pa import power
from pirouette_pa.power import Window
from pirouette_pa.records import RecordError
from pirouette_pa.single_tone import TONE_HZ, measure_point

PERIOD = 1 / TONE_HZ
STOP = 25e-9


def uneven_time(stop=STOP, seed=7):
    """Time points with steps from 0.3 to 6 ps, as a transient might take them."""
    steps = np.random.default_rng(seed).uniform(0.3e-12, 6e-12, int(stop / 0.3e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def tone(time, amplitude, phase=0.3):
    ramp = np.minimum(time / (2 * PERIOD), 1)
    omega = 2 * np.pi * TONE_HZ
    return ramp * (0.3 + amplitude * np.cos(omega * time + phase)
                   + 0.4 * np.cos(2 * omega * time + 1.1) + 0.2 * np.sin(3 * omega * time))


def test_fundamental_of_uneven_record():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=STOP)
    phasor = window.phasor(tone(time, 1.7))
    assert abs(phasor) == pytest.approx(1.7, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.3, abs=1e-3)
    output_dbm = power.dbm(power.load_power(phasor))
    assert output_dbm == pytest.approx(10 * math.log10(1.7**2 / 100 / 1e-3), abs=0.01)


def test_window_is_the_last_twelve_cycles():
    time = uneven_time()
    amplitude = np.where(time < STOP - 12.2 * PERIOD, 1.0, 1.7)
    window = Window(time, TONE_HZ, 12, stop=STOP)
    assert window.start == pytest.approx(STOP - 12 / TONE_HZ)
    assert abs(window.phasor(tone(time, amplitude))) == pytest.approx(1.7, rel=1e-3)

    # the same step a cycle later lies inside the window and must show
    amplitude = np.where(time < STOP - 11 * PERIOD, 1.0, 1.7)
    assert abs(window.phasor(tone(time, amplitude))) < 1.68


def test_short_and_cut_records_fail():
    time = uneven_time(stop=4e-9)
    with pytest.raises(RecordError, match="shorter than the 12-cycle window"):
        Window(time, TONE_HZ, 12)
    time = uneven_time()
    with pytest.raises(RecordError, match="the run was to"):
        Window(time[: len(time) // 2], TONE_HZ, 12, stop=STOP)
    window = Window(time, TONE_HZ, 12, stop=STOP)
    trace = tone(time, 1.0)
    trace[-40] = np.nan
    with pytest.raises(RecordError, match="non-finite"):
        window.phasor(trace)
    with pytest.raises(RecordError, match="values against"):
        window.mean(trace[:-1])


def test_supply_mean_and_peak():
    time = uneven_time()
    window = Window(time, TONE_HZ, 12, stop=STOP)
    current = np.where(time < 10e-9, -0.01, -0.040 + 0.012 * np.sin(4 * np.pi * TONE_HZ * time))
    assert window.mean(current) == pytest.approx(-0.040, rel=1e-4)

    # a larger excursion before the window must not count
    drain = 2.5 + 2.4 * np.sin(2 * np.pi * TONE_HZ * time)
    drain[time < 12e-9] *= 1.5
    assert window.peak(drain) == pytest.approx(4.9, abs=2e-3)


def test_available_power_and_efficiency():
    assert power.available_power(1.0) == pytest.approx(2.5e-3)
    assert power.dbm(power.available_power(power.source_amplitude(-3.5))) == pytest.approx(-3.5)
    assert power.watts(13.0) == pytest.approx(19.95262e-3, rel=1e-6)
    assert power.power_added_efficiency(25e-3, 0.5e-3, 110e-3) == pytest.approx(24.5 / 110)
    with pytest.raises(ValueError):
        power.power_added_efficiency(25e-3, 0.5e-3, 0.0)
    with pytest.raises(ValueError):
        power.dbm(0.0)


def test_compression_sign():
    assert power.compression(20.0, 19.2) == pytest.approx(0.8)
    assert power.compression(18.0, 19.5) == pytest.approx(-1.5)


def sweep(amplitude_out, low=-40.0, high=8.0, step=0.25):
    """Input and output power of a memoryless AM-AM curve into 50 Ohm."""
    input_dbm = np.arange(low, high + step / 2, step)
    amplitude_in = np.sqrt(100 * power.watts(input_dbm))
    output_dbm = 10 * np.log10(amplitude_out(amplitude_in) ** 2 / 100 / 1e-3)
    return input_dbm, output_dbm


def test_tanh_compression_point():
    limit, small_gain = 3.0, 10.0
    input_dbm, output_dbm = sweep(lambda a: limit * np.tanh(small_gain * a / limit))

    # gain relative to small signal is tanh(u)/u, with u = atanh(a_out/limit)
    def ratio(u):
        return np.tanh(u) / u

    u_ref = np.arctanh(math.sqrt(100 * power.watts(4.0)) / limit)
    u_1db = brentq(lambda u: ratio(u) - ratio(u_ref) * 10 ** (-1 / 20), u_ref, 5.0)
    expected = 10 * math.log10((limit * math.tanh(u_1db)) ** 2 / 100 / 1e-3)

    found = power.compression_point(input_dbm, output_dbm, reference_dbm=4.0, drop_db=1.0)
    assert found == pytest.approx(expected, abs=0.01)
    assert 14 < expected < 16


def test_linear_curve_has_no_compression_point():
    input_dbm, output_dbm = sweep(lambda a: 10 * a)
    assert math.isnan(power.compression_point(input_dbm, output_dbm))


def test_expanding_curve():
    small_gain, bend = 8.0, 5.0

    def amplitude_out(a):
        return small_gain * a * (1 + bend * a**2)

    input_dbm, output_dbm = sweep(amplitude_out)

    def gain_db(target_dbm):
        level = math.sqrt(100 * power.watts(target_dbm))
        roots = np.roots([small_gain * bend, 0, small_gain, -level])
        a_in = min(r.real for r in roots if abs(r.imag) < 1e-12 and r.real > 0)
        return 20 * math.log10(small_gain * (1 + bend * a_in**2))

    expected = gain_db(4.0) - gain_db(14.0)
    found = power.compression(power.gain_at_output(input_dbm, output_dbm, 4.0),
                              power.gain_at_output(input_dbm, output_dbm, 14.0))
    assert found == pytest.approx(expected, abs=0.01)
    assert expected < -1.0


def test_sweep_must_reach_the_target():
    input_dbm, output_dbm = sweep(lambda a: 3.0 * a, high=0.0)
    with pytest.raises(ValueError, match="does not reach"):
        power.gain_at_output(input_dbm, output_dbm, 14.0)


SUPPLIES = {"i(vvdd)": 2.5, "i(vvdd_logic)": 1.8, "i(viref_rail)": 2.5}


def point_traces(time, first, second):
    omega = 2 * np.pi * TONE_HZ
    swing = np.sin(omega * time)
    return {
        "v(rf_out)": 1.6 * np.cos(omega * time),
        "i(vvdd)": -0.044 + 0.01 * np.sin(2 * omega * time),
        "i(vvdd_logic)": np.full_like(time, -1e-4),
        "i(viref_rail)": np.full_like(time, -20e-6),
        "v(d_p)": 2.5 + first * swing,
        "v(d_n)": 2.5 - second * swing,
        "v(g_p)": 0.6 - 0.5 * swing,
        "v(g_n)": 0.6 + 0.5 * swing,
        "v(k_p)": 2.4 + 1.5 * swing,
        "v(k_n)": 2.4 - 1.1 * swing,
        "v(in_p)": 0.8 - 0.6 * swing,
        "v(in_n)": 0.8 + 0.6 * swing,
        "i(in_p)": -0.01 * swing,
        "i(in_n)": 0.01 * swing,
    }


@pytest.mark.parametrize("first, second", [(2.6, 2.2), (2.2, 2.6)])
def test_point_takes_the_larger_drain(first, second):
    time = uneven_time()
    traces = point_traces(time, first, second)
    point = measure_point(time, traces, 0.0, "v(rf_out)", SUPPLIES, "i(vvdd)",
                          ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP)
    assert point.peak_vds_v == pytest.approx(5.1, abs=2e-3)
    assert point.peak_vdg_v == pytest.approx(2.5 + 2.6 + 0.5 - 0.6, abs=2e-3)
    assert point.output_dbm == pytest.approx(10 * math.log10(1.6**2 / 100 / 1e-3), abs=0.01)
    assert point.idd_a == pytest.approx(0.044, rel=1e-4)
    supply_w = 2.5 * 0.044 + 1.8 * 1e-4 + 2.5 * 20e-6
    assert point.supply_w == pytest.approx(supply_w, rel=1e-4)
    assert point.gain_db == pytest.approx(point.output_dbm)
    assert point.drift_db == pytest.approx(0.0, abs=1e-3)
    expected_pae = (1.6**2 / 100 - 1e-3) / supply_w
    assert point.pae == pytest.approx(expected_pae, rel=1e-3)


def test_drift_compares_the_window_with_the_cycles_before():
    time = uneven_time()
    window_start = STOP - 12 * PERIOD
    traces = point_traces(time, 2.4, 2.4)
    traces["v(rf_out)"] *= np.where(time < window_start, 1.5 / 1.6, 1.0)
    point = measure_point(time, traces, 0.0, "v(rf_out)", SUPPLIES, "i(vvdd)",
                          ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP)
    assert point.drift_db == pytest.approx(20 * math.log10(1.6 / 1.5), abs=0.01)


@pytest.mark.parametrize("first, second", [(1.5, 1.1), (1.1, 1.5)])
def test_point_takes_the_lowest_drains_and_the_gate_power(first, second):
    time = uneven_time()
    traces = point_traces(time, 2.6, 2.2)
    omega = 2 * np.pi * TONE_HZ
    traces["v(k_p)"] = 2.4 + first * np.sin(omega * time)
    traces["v(k_n)"] = 2.4 - second * np.sin(omega * time)
    point = measure_point(time, traces, 0.0, "v(rf_out)", SUPPLIES, "i(vvdd)",
                          ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP,
                          driver_drains=["v(k_p)", "v(k_n)"],
                          gate_feeds=[("v(in_p)", "i(in_p)"), ("v(in_n)", "i(in_n)")])
    assert point.lowest_drain_v == pytest.approx(2.5 - 2.6, abs=2e-3)
    assert point.lowest_driver_drain_v == pytest.approx(2.4 - 1.5, abs=2e-3)

    # each input takes 0.6 V x 10 mA / 2 in phase, 3 mW per side
    assert point.gate_power_dbm == pytest.approx(10 * math.log10(6.0), abs=0.01)


def test_gate_power_sign_follows_the_current():
    time = uneven_time()
    traces = point_traces(time, 2.6, 2.2)
    traces["i(in_p)"] = -traces["i(in_p)"]
    traces["i(in_n)"] = -traces["i(in_n)"]
    with pytest.raises(ValueError, match="no value in dBm"):
        measure_point(time, traces, 0.0, "v(rf_out)", SUPPLIES, "i(vvdd)",
                      ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP,
                      gate_feeds=[("v(in_p)", "i(in_p)"), ("v(in_n)", "i(in_n)")])


def test_point_without_stage_nodes_gives_nan():
    time = uneven_time()
    point = measure_point(time, point_traces(time, 2.6, 2.2), 0.0, "v(rf_out)", SUPPLIES,
                          "i(vvdd)", ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP)
    assert math.isnan(point.lowest_driver_drain_v)
    assert math.isnan(point.gate_power_dbm)


@pytest.mark.parametrize("shift_deg", [-120.0, -30.0, 45.0, 170.0])
def test_point_phase_is_taken_against_the_source_sine(shift_deg):
    time = uneven_time()
    traces = point_traces(time, 2.6, 2.2)
    omega = 2 * np.pi * TONE_HZ
    traces["v(rf_out)"] = 1.6 * np.sin(omega * time + math.radians(shift_deg))
    point = measure_point(time, traces, 0.0, "v(rf_out)", SUPPLIES, "i(vvdd)",
                          ["v(d_p)", "v(d_n)"], ["v(g_p)", "v(g_n)"], stop=STOP)
    assert point.phase_deg == pytest.approx(shift_deg, abs=0.05)
