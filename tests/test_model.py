import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pirouette_pa import power
from pirouette_pa.model import (Model, PhaseCurve, Points, Polynomial, Rapp, Saleh, Table, fit_model,
                                held_out_error_db, read_points, write_points)
from pirouette_pa.records import RecordError

INPUTS = np.linspace(-22, 2, 6)
SATURATION = math.sqrt(power.watts(16.0))


def sampled(form, phase_deg=None):
    phase_deg = np.zeros(len(INPUTS)) if phase_deg is None else phase_deg
    return Points(INPUTS, INPUTS + form.gain_db(INPUTS), phase_deg)


def flat_phase():
    return PhaseCurve(0.0, 0.0, 0.0)


def test_rapp_is_recovered_and_chosen():
    truth = Rapp(10 ** (18 / 20), SATURATION, 2.0)
    points = sampled(truth)
    fitted = Rapp.fit(points)
    assert fitted.g0 == pytest.approx(truth.g0, rel=1e-4)
    assert fitted.a_sat == pytest.approx(truth.a_sat, rel=1e-3)
    assert fitted.p == pytest.approx(truth.p, abs=0.01)
    assert fitted.max_error_db < 0.01

    model, errors = fit_model(points, noise_floor_dbm_hz=-150.0, noise_figure_db=6.0)
    assert set(errors) == {"rapp", "saleh", "polynomial", "table"}
    assert model.amam.name == "rapp"
    assert errors["rapp"] < 0.01 < errors["table"]
    assert model.amam.rms_error_db < 0.01
    assert model.input_range_dbm == (-22.0, 2.0)
    assert "Rapp" in model.describe() and "estimate from .noise" in model.describe()


def test_saleh_is_recovered():
    truth = Saleh(10 ** (17 / 20), 1 / power.watts(3.0))
    fitted = Saleh.fit(sampled(truth))
    assert fitted.alpha == pytest.approx(truth.alpha, rel=1e-4)
    assert fitted.beta == pytest.approx(truth.beta, rel=1e-3)


def test_polynomial_of_degree_three_is_recovered():
    truth = Polynomial([16.5, 0.05, -0.004, -0.0003], -22, 2)
    fitted = Polynomial.fit(sampled(truth))
    assert np.allclose(fitted.coefficients, truth.coefficients, atol=1e-9)

    # held at the ends of the fitted range
    assert fitted.gain_db(-40.0) == pytest.approx(truth.gain_db(-22.0))
    assert fitted.gain_db(10.0) == pytest.approx(truth.gain_db(2.0))


def test_op1db_of_a_rapp_curve():
    g0, p = 10 ** (18 / 20), 2.0

    def gain_db(input_dbm):
        drive = g0 * math.sqrt(power.watts(input_dbm)) / SATURATION
        return 20 * math.log10(g0 / (1 + drive ** (2 * p)) ** (1 / (2 * p)))

    reference = brentq(lambda x: x + gain_db(x) - 4.0, -40, 2)
    compressed = brentq(lambda x: gain_db(x) - gain_db(reference) + 1.0, reference, 2)
    expected = compressed + gain_db(compressed)

    model = Model(Rapp(g0, SATURATION, p), flat_phase(), (-22.0, 2.0))
    assert model.op1db_dbm() == pytest.approx(expected, abs=0.05)
    assert 13.5 < expected < 14.0


def test_op1db_after_expansion():
    # gain 17 + 0.1 t - 0.02 t^2 dB with t = Pin + 13 dBm: 17 dB at 4 dBm output,
    # a peak of 17.125 dB, and 16 dB at t = 10, so OP1dB is exactly 13 dBm
    t = INPUTS + 13
    points = Points(INPUTS, INPUTS + 17 + 0.1 * t - 0.02 * t**2, np.zeros(6))
    model, errors = fit_model(points, noise_floor_dbm_hz=-150.0)
    assert model.amam.name == "polynomial"
    assert model.gain_db(-10.5) > model.gain_db(-13.0)
    assert model.input_for_output(4.0) == pytest.approx(-13.0, abs=1e-6)
    assert model.op1db_dbm() == pytest.approx(13.0, abs=0.05)


def test_no_compression_inside_the_range_gives_nan():
    expanding = Model(Polynomial([17.2, 0.01, 0.0], -22, 2), flat_phase(), (-22.0, 2.0))
    assert math.isnan(expanding.op1db_dbm())

    # this Rapp curve compresses by 1 dB only near 26 dBm output, beyond the fitted range
    late = Model(Rapp(10 ** (18 / 20), math.sqrt(power.watts(30.0)), 2.0), flat_phase(), (-22.0, 2.0))
    assert late.output_dbm(2.0) < 20.0
    assert math.isnan(late.op1db_dbm())
    assert not math.isnan(Model(late.amam, flat_phase(), (-22.0, 12.0)).op1db_dbm())


def test_input_for_output_stays_inside_the_range():
    model = Model(Rapp(10 ** (18 / 20), SATURATION, 2.0), flat_phase(), (-22.0, 2.0))
    assert math.isnan(model.input_for_output(-10.0))
    assert math.isnan(model.input_for_output(17.0))
    found = model.input_for_output(10.0)
    assert model.output_dbm(found) == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_keeps_its_sign(sign):
    # starting near 178 degrees the phase wraps through +-180
    watts = power.watts(INPUTS)
    phase = 178 + sign * 15 * (watts / watts[-1]) ** 0.7
    wrapped = (phase + 180) % 360 - 180
    points = Points(INPUTS, INPUTS + 17, wrapped)
    curve = PhaseCurve.fit(points)

    fitted = curve.phase_deg(np.linspace(-22, 2, 200))
    assert np.all(sign * np.diff(fitted) > 0)
    assert sign * (curve.phase_deg(2.0) - curve.phase_deg(-22.0)) == pytest.approx(15, abs=1.5)

    model, _ = fit_model(points, noise_floor_dbm_hz=-150.0)
    angle = np.unwrap(np.angle(model.complex_gain(np.sqrt(watts))))
    assert np.all(sign * np.diff(angle) > 0)


def test_complex_gain_matches_gain_and_phase():
    model = Model(Rapp(10 ** (18 / 20), SATURATION, 2.0), PhaseCurve(10.0, 2000.0, -1e5), (-22.0, 2.0))
    inputs = np.array([-30.0, -10.0, 0.0, 2.0])
    gain = model.complex_gain(np.sqrt(power.watts(inputs)))
    assert gain.shape == inputs.shape
    assert np.allclose(20 * np.log10(np.abs(gain)), model.gain_db(inputs))
    assert np.allclose(np.degrees(np.angle(gain)), model.phase_deg(inputs))
    assert model.complex_gain(0.0) == pytest.approx(10 ** (18 / 20) * np.exp(1j * np.radians(10.0)))


def test_noise_has_the_floor_density():
    model = Model(Rapp(1.0, 1.0, 2.0), flat_phase(), (-22.0, 2.0), noise_floor_dbm_hz=-150.0)
    sample_rate = 160e6
    noise = model.amplify(np.zeros(1 << 16), sample_rate, seed=3)
    expected = power.watts(-150.0) * sample_rate
    assert np.mean(np.abs(noise) ** 2) == pytest.approx(expected, rel=0.02)
    assert np.array_equal(noise, model.amplify(np.zeros(1 << 16), sample_rate, seed=3))

    with pytest.raises(ValueError, match="no noise floor"):
        Model(model.amam, flat_phase(), (-22.0, 2.0)).amplify(np.zeros(8), sample_rate)


def test_points_round_trip(tmp_path):
    points = Points(INPUTS, INPUTS + 17, np.linspace(-3, 4, 6), [0.1, 0.11, 0.12, math.nan, 0.15, 0.2])
    write_points(tmp_path / "points.csv", points)
    read = read_points(tmp_path / "points.csv")
    for name in ("input_dbm", "output_dbm", "phase_deg", "supply_w"):
        assert np.allclose(getattr(read, name), getattr(points, name), equal_nan=True)


GOOD = "input_dbm,output_dbm,phase_deg,supply_w\n" + "".join(
    f"{x:g},{x + 17:g},1.5,0.1\n" for x in INPUTS)

BAD_RECORDS = {
    "empty": ("", "empty record"),
    "blank": ("\n\n", "empty record"),
    "truncated": (GOOD[:-5], "middle of a line"),
    "no_header": (GOOD.split("\n", 1)[1], "header"),
    "short_row": (GOOD.replace("-12.4,4.6,1.5,0.1", "-12.4,4.6,1.5"), "line 4: 3 columns"),
    "long_row": (GOOD.replace("-12.4,4.6,1.5,0.1", "-12.4,4.6,1.5,0.1,7"), "line 4: 5 columns"),
    "not_a_number": (GOOD.replace("4.6,1.5", "4.6,1.5deg"), "line 4: not a number"),
    "non_finite": (GOOD.replace("4.6,1.5", "inf,1.5"), "point 3: non-finite output_dbm"),
    "nan_phase": (GOOD.replace("4.6,1.5", "4.6,nan"), "point 3: non-finite phase_deg"),
    "not_increasing": (GOOD.replace("-7.6,", "-13,"), "point 4: input -13 dBm does not increase"),
    "header_only": (GOOD.splitlines()[0] + "\n", "0 points"),
    "three_points": ("\n".join(GOOD.splitlines()[:4]) + "\n", "3 points"),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_record_is_refused(tmp_path, case):
    text, message = BAD_RECORDS[case]
    path = tmp_path / f"{case}.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_points(path)


def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_points(tmp_path / "absent.csv")


def test_record_without_supply_reads(tmp_path):
    path = tmp_path / "points.csv"
    path.write_text("\n".join(",".join(line.split(",")[:3]) for line in GOOD.splitlines()) + "\n")
    points = read_points(path)
    assert np.allclose(points.output_dbm - points.input_dbm, 17)
    assert np.all(np.isnan(points.supply_w))


def test_table_passes_through_its_points_and_holds_at_the_ends():
    gains = np.array([18.9, 18.8, 18.7, 18.6, 18.2, 17.1])
    points = Points(INPUTS, INPUTS + gains, np.zeros(6))
    table = Table.fit(points)
    assert table.max_error_db == pytest.approx(0.0, abs=1e-12)
    assert table.gain_db(-40.0) == pytest.approx(18.9)
    assert table.gain_db(10.0) == pytest.approx(17.1)

    # monotone between points: no overshoot of a falling curve
    between = table.gain_db(np.linspace(-22, 2, 241))
    assert np.all(np.diff(between) <= 1e-12)


def test_held_out_error_is_zero_for_the_true_form():
    truth = Polynomial([16.5, 0.05, -0.004, -0.0003], -22, 2)
    points = sampled(truth)
    assert held_out_error_db(Polynomial, points) == pytest.approx(0.0, abs=1e-9)
    assert held_out_error_db(Table, points) > 1e-3


def test_a_given_form_is_fitted_and_every_error_returned():
    truth = Rapp(10 ** (18 / 20), SATURATION, 2.0)
    model, errors = fit_model(sampled(truth), noise_floor_dbm_hz=-150.0, form=Table)
    assert model.amam.name == "table"
    assert set(errors) == {"rapp", "saleh", "polynomial", "table"}
    assert errors["rapp"] < errors["table"]
