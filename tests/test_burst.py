import math

import numpy as np
import pytest

from pirouette_pa import power
from pirouette_pa.burst import acpr_dbc, backoff_case, qam16_burst, rrc_taps, scale_to_power, spectrum
from pirouette_pa.model import Model, PhaseCurve, Polynomial, Rapp

NOISE_FLOOR = -150.0


def rapp_model(saturation_dbm=16.0):
    return Model(Rapp(10 ** (18 / 20), math.sqrt(power.watts(saturation_dbm)), 2.0),
                 PhaseCurve(20.0, 3000.0, 0.0), (-22.0, 2.0), NOISE_FLOOR)


def test_rrc_pulse_pair_has_no_intersymbol_interference():
    # two RRC pulses in cascade make a raised cosine, zero at every other symbol
    samples = 16
    for rolloff in (0.25, 0.35, 0.5):
        taps = rrc_taps(rolloff, samples, 32)
        assert np.sum(taps**2) == pytest.approx(1.0)
        cascade = np.convolve(taps, taps)
        centre = len(cascade) // 2
        others = cascade[centre % samples::samples]
        others = np.delete(others, centre // samples)
        assert cascade[centre] == pytest.approx(1.0)
        assert np.max(np.abs(others)) < 1e-3


def test_source_burst():
    envelope, sample_rate = qam16_burst()
    assert sample_rate == 160e6
    assert np.mean(np.abs(envelope) ** 2) == pytest.approx(1.0)
    assert np.array_equal(envelope, qam16_burst()[0])

    # the Welch density integrates to the mean power
    frequency, density = spectrum(envelope, sample_rate)
    assert frequency[0] < 0 < frequency[-1]
    assert np.sum(density) * (frequency[1] - frequency[0]) == pytest.approx(1.0, rel=0.03)

    worse, lower, upper = acpr_dbc(envelope, sample_rate)
    assert worse == max(lower, upper)
    assert worse < -55


def test_scale_to_power():
    envelope, _ = qam16_burst(symbols=100)
    scaled = scale_to_power(envelope, 7.0)
    assert power.dbm(np.mean(np.abs(scaled) ** 2)) == pytest.approx(7.0)


def test_linear_amplifier_keeps_the_source_acpr():
    envelope, sample_rate = qam16_burst()
    source = acpr_dbc(envelope, sample_rate)
    linear = Model(Polynomial([17.0, 0.0, 0.0], -22, 2), PhaseCurve(30.0, 0.0, 0.0), (-22.0, 2.0),
                   NOISE_FLOOR)
    output = linear.amplify(scale_to_power(envelope, -10.0), sample_rate)
    assert power.dbm(np.mean(np.abs(output) ** 2)) == pytest.approx(7.0, abs=0.01)
    amplified = acpr_dbc(output, sample_rate)
    assert np.allclose(amplified, source, atol=0.5)


def test_compression_raises_the_acpr_and_backoff_sets_the_output():
    envelope, sample_rate = qam16_burst()
    source, _, _ = acpr_dbc(envelope, sample_rate)
    model = rapp_model()
    case = backoff_case(model)
    assert case.output_dbm == pytest.approx(model.op1db_dbm() - 6.0, abs=0.1)
    assert case.acpr_dbc > source + 10
    assert case.sample_rate == sample_rate
    assert len(case.input_envelope) == len(case.output_envelope) == len(envelope)

    # less back-off, more regrowth
    assert backoff_case(model, backoff_db=3.0).acpr_dbc > case.acpr_dbc


def test_backoff_without_op1db_is_nan():
    case = backoff_case(rapp_model(saturation_dbm=30.0))
    assert math.isnan(case.output_dbm) and math.isnan(case.acpr_dbc)
    assert case.output_envelope is None
