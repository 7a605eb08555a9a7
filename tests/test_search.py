import math

import numpy as np
import pytest

from pirouette_pa.records import figure_lines
from pirouette_pa.search import TOLERANCE_DB, Trial, secant_search, seed_from_gain
from pirouette_pa.single_tone import Point, figures


def amplifier(gain_db, saturation_dbm):
    """Output power of a tanh AM-AM curve, and a count of the calls."""
    calls = []
    limit = math.sqrt(100 * 1e-3 * 10 ** (saturation_dbm / 10))
    small = 10 ** (gain_db / 20)

    def evaluate(input_dbm):
        calls.append(input_dbm)
        amplitude = limit * math.tanh(small * math.sqrt(100 * 1e-3 * 10 ** (input_dbm / 10)) / limit)
        output_dbm = 10 * math.log10(amplitude**2 / 100 / 1e-3)
        point = Point(input_dbm, output_dbm, 0.11, 0.044, 5.0, 4.0, 0.0)
        return output_dbm, point

    return evaluate, calls


def test_reaches_both_targets_in_four():
    evaluate, calls = amplifier(20.0, 17.0)
    low = secant_search(evaluate, 4.0, -20.0)
    assert low.reached is not None
    assert len(low.trials) <= 4
    assert abs(low.reached.output_dbm - 4.0) <= TOLERANCE_DB

    calls.clear()
    start = seed_from_gain(14.0, low.reached.result.gain_db)
    high = secant_search(evaluate, 14.0, start, earlier=low.reached)
    assert calls[0] == pytest.approx(14.0 - low.reached.result.gain_db)
    assert high.reached is not None
    assert len(calls) <= 4
    assert abs(high.reached.output_dbm - 14.0) <= TOLERANCE_DB


def test_expanding_amplifier_is_reached():
    def evaluate(input_dbm):
        output_dbm = input_dbm + 16.0 + 0.15 * (input_dbm + 10.0)
        return output_dbm, None

    search = secant_search(evaluate, 14.0, -6.0)
    assert search.reached is not None
    assert len(search.trials) <= 4


def test_seed_from_gain():
    assert seed_from_gain(14.0, 17.5) == -3.5


def test_earlier_trial_sets_the_first_slope():
    def evaluate(input_dbm):
        return 0.8 * input_dbm + 10.0, None

    alone = secant_search(evaluate, 14.0, 0.0, most=2)
    assert alone.trials[1].input_dbm == pytest.approx(4.0)
    earlier = Trial(-10.0, 2.0)
    helped = secant_search(evaluate, 14.0, 0.0, earlier=earlier, most=2)
    assert helped.trials[1].input_dbm == pytest.approx(5.0)
    assert helped.reached is helped.trials[1]


def test_steps_are_bounded():
    def evaluate(input_dbm):
        return min(input_dbm + 10.0, 12.0), None

    search = secant_search(evaluate, 14.0, 0.0)
    steps = np.diff([trial.input_dbm for trial in search.trials])
    assert np.all(np.abs(steps) <= 6.0 + 1e-12)
    assert search.reached is None


def test_unreachable_target_prints_nan():
    evaluate, calls = amplifier(20.0, 13.0)
    low = secant_search(evaluate, 4.0, -20.0)
    high = secant_search(evaluate, 14.0, seed_from_gain(14.0, low.reached.result.gain_db),
                         earlier=low.reached)
    assert high.reached is None
    assert len(high.trials) == 4
    assert high.closest.output_dbm < 13.0

    lines = figure_lines(figures(low, high))
    for name in ("pout_high_dbm", "gain_high_db", "compression_db", "pae_high_pct",
                 "idd_high_ma", "peak_vds_v", "peak_vdg_v", "pout_high_drift_db"):
        assert f"{name} = nan" in lines
    assert "pout_low_dbm = nan" not in lines
    assert "vds_rating_v = 10.5" in lines


def test_figures_of_two_reached_searches():
    evaluate, _ = amplifier(20.0, 17.0)
    low = secant_search(evaluate, 4.0, -20.0)
    high = secant_search(evaluate, 14.0, seed_from_gain(14.0, low.reached.result.gain_db))
    result = figures(low, high)
    gain_low = low.reached.output_dbm - low.reached.input_dbm
    gain_high = high.reached.output_dbm - high.reached.input_dbm
    assert result["compression_db"] == pytest.approx(gain_low - gain_high)
    assert result["compression_db"] > 0
    assert result["idd_high_ma"] == pytest.approx(44.0)
    pae = (10 ** (high.reached.output_dbm / 10) - 10 ** (high.reached.input_dbm / 10)) * 1e-3 / 0.11
    assert result["pae_high_pct"] == pytest.approx(100 * pae)


def test_search_stops_on_a_failed_point():
    def evaluate(input_dbm):
        return float("nan"), None

    with pytest.raises(ValueError):
        secant_search(evaluate, 4.0, -20.0)


def test_bend_is_followed_exactly():
    # input is quadratic in output, so three trials pin the answer down
    def evaluate(input_dbm):
        return 4.0 + (math.sqrt(1 + 0.32 * (input_dbm + 10.0)) - 1) / 0.16, None

    search = secant_search(evaluate, 14.0, -2.0)
    assert len(search.trials) == 4
    assert search.trials[3].input_dbm == pytest.approx(8.0, abs=1e-9)
    assert search.reached is search.trials[3]
