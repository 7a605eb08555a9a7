import math

import pytest

from pirouette_pa.noise import BOLTZMANN, floor_dbm_hz, noise_figure_db


def test_floor_of_a_known_density():
    # 1 nV/rtHz across 50 Ohm is 2e-20 W/Hz, -166.99 dBm/Hz
    assert floor_dbm_hz(1e-9) == pytest.approx(10 * math.log10(2e-20 / 1e-3), abs=1e-9)


def test_source_alone_at_290_kelvin_is_0_db():
    source = math.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    assert noise_figure_db(source, temp_c=290.0 - 273.15) == pytest.approx(0.0, abs=1e-9)


def test_amplifier_noise_equal_to_the_source_is_3_db():
    # the amplifier adds 4kT0R on top of the source's own 4kTR at 125 C
    hot = 4 * BOLTZMANN * (125 + 273.15) * 50.0
    added = 4 * BOLTZMANN * 290.0 * 50.0
    assert noise_figure_db(math.sqrt(hot + added), temp_c=125.0) == pytest.approx(
        10 * math.log10(2), abs=1e-9)


def test_noise_below_the_source_fails():
    with pytest.raises(ValueError, match="below the source"):
        noise_figure_db(1e-10)
    with pytest.raises(ValueError, match="no floor"):
        floor_dbm_hz(0.0)
