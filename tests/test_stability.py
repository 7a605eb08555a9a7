import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from pirouette_pa.records import RecordError, sparameter_names
from pirouette_pa.stability import (MIXED_MODE, least, largest, mixed_mode, mu, mu_prime,
                                    stability_figures, terms_at)

ROOT = Path(__file__).resolve().parents[1]


def two_port(s11, s12, s21, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_mu_of_an_asymmetric_two_port():
    # Delta = 0.5*0.2 - 0.1*2 = -0.1
    # mu  = (1 - 0.25) / (|0.2 + 0.05| + 0.2) = 0.75 / 0.45
    # mu' = (1 - 0.04) / (|0.5 + 0.02| + 0.2) = 0.96 / 0.72
    s = two_port(0.5, 0.1, 2.0, 0.2)
    assert mu(s) == pytest.approx(5 / 3)
    assert mu_prime(s) == pytest.approx(4 / 3)

    swapped = two_port(0.2, 2.0, 0.1, 0.5)
    assert mu(swapped) == pytest.approx(4 / 3)
    assert mu_prime(swapped) == pytest.approx(5 / 3)


def test_mu_with_complex_terms():
    # Delta = 0.5j*0.2 - 0.2 = -0.2 + 0.1j, Delta conj(S11) = 0.05 + 0.1j
    # mu = 0.75 / (|0.15 - 0.1j| + 0.2) = 0.75 / (sqrt(0.0325) + 0.2)
    s = two_port(0.5j, 0.1, 2.0, 0.2)
    assert mu(s) == pytest.approx(0.75 / (math.sqrt(0.0325) + 0.2))


def test_mu_of_an_unstable_two_port():
    # Delta = 0.45 - 0.9 = -0.45, mu = 0.19 / (|0.5 + 0.405| + 0.9)
    s = two_port(0.9, 0.3, 3.0, 0.5)
    assert mu(s) == pytest.approx(0.19 / 1.805)
    assert mu(s) < 1


def uncoupled(a):
    """Two copies of two-port a, ports 1 and 3 on the p side, 2 and 4 on the n side."""
    s = np.zeros((4, 4), dtype=complex)
    for inner, outer in ((0, 2), (1, 3)):
        s[inner, inner], s[inner, outer] = a[0, 0], a[0, 1]
        s[outer, inner], s[outer, outer] = a[1, 0], a[1, 1]
    return s


def test_uncoupled_halves_give_the_single_ended_s():
    a = two_port(0.3 - 0.2j, 0.05j, 1.8 + 0.4j, -0.1 + 0.3j)
    sdd, sdc, scd, scc = mixed_mode(uncoupled(a))
    assert np.allclose(sdd, a)
    assert np.allclose(scc, a)
    assert np.allclose(sdc, 0)
    assert np.allclose(scd, 0)


def test_coupled_halves():
    # gates see a + b between them and t + x across, so differential mode
    # takes the difference and common mode the sum
    a, b, c, d = 0.4, -0.2j, 0.1 + 0.1j, 0.3
    t, x, r, y = 1.5, 0.5j, 0.02, -0.01
    s = np.array([[a, b, r, y],
                  [b, a, y, r],
                  [t, x, c, d],
                  [x, t, d, c]], dtype=complex)
    sdd, sdc, scd, scc = mixed_mode(s)
    assert np.allclose(sdd, [[a - b, r - y], [t - x, c - d]])
    assert np.allclose(scc, [[a + b, r + y], [t + x, c + d]])
    assert np.allclose(sdc, 0)


def test_unbalanced_pair_converts_modes():
    # Sdc11 = (S11 + S12 - S21 - S22) / 2 with S11 = 0.3, S22 = 0.1 on ports 1 and 2
    s = np.diag([0.3, 0.1, 0.0, 0.0]).astype(complex)
    sdd, sdc, scd, scc = mixed_mode(s)
    assert sdc[0, 0] == pytest.approx(0.1)
    assert scd[0, 0] == pytest.approx(0.1)
    assert sdd[0, 0] == pytest.approx(0.2)
    assert scc[0, 0] == pytest.approx(0.2)


def test_mixed_mode_agrees_with_scikit_rf():
    rng = np.random.default_rng(3)
    s = 0.3 * (rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4)))
    network = skrf.Network(frequency=skrf.Frequency(1, 3, 3, unit="ghz"), s=s, z0=50)

    # se2gmm with p=2 pairs ports 1 with 2 and 3 with 4, as we do
    network.se2gmm(p=2)
    sdd, sdc, scd, scc = mixed_mode(s)
    assert np.allclose(network.s[:, :2, :2], sdd)
    assert np.allclose(network.s[:, :2, 2:], sdc)
    assert np.allclose(network.s[:, 2:, :2], scd)
    assert np.allclose(network.s[:, 2:, 2:], scc)


@pytest.mark.parametrize("values", [[3.0, 1.2, 1.5, 2.0], [2.0, 1.5, 1.2, 3.0]])
def test_least_in_both_orders(values):
    frequency = np.array([10e6, 1e9, 5e9, 20e9])
    where = frequency[values.index(1.2)]
    assert least(frequency, values, 10e6, 20e9) == (1.2, where)
    assert largest(frequency, values, 10e6, 20e9) == (3.0, frequency[values.index(3.0)])


def test_least_ignores_points_outside_the_band():
    frequency = np.array([1e6, 10e6, 1e9, 20e9, 30e9])
    assert least(frequency, [0.5, 1.3, 1.1, 1.2, 0.7], 10e6, 20e9) == (1.1, 1e9)


def test_edges_between_grid_points_are_interpolated():
    frequency = np.array([1e6, 1e9, 30e9])
    value, where = least(frequency, [3.0, 2.0, 1.0], 10e6, 20e9)
    assert where == 20e9
    assert value == pytest.approx(2.0 - math.log(20) / math.log(30))


def test_band_must_be_covered():
    with pytest.raises(RecordError, match="does not span"):
        least(np.array([10e6, 1e9, 19.9e9]), [1, 2, 3], 10e6, 20e9)
    with pytest.raises(RecordError, match="does not span"):
        least(np.array([20e6, 1e9, 20e9]), [1, 2, 3], 10e6, 20e9)


def write_fourport(path, wrdata, frequency, halves):
    s = np.array([uncoupled(a) for a in halves])
    names, columns = ["frequency"], [frequency]
    for k, name in enumerate(sparameter_names(4)):
        names += [name, name]
        columns += [s[:, k // 4, k % 4].real, s[:, k // 4, k % 4].imag]
    return wrdata(path, names, columns)


def stable_halves(count, weak):
    halves = [two_port(0.5, 0.1, 2.0, 0.2) for _ in range(count)]
    halves[weak] = two_port(0.9, 0.3, 3.0, 0.5)
    return halves


def test_stability_figures(tmp_path, wrdata):
    frequency = np.geomspace(10e6, 20e9, 9)
    path = write_fourport(tmp_path / "stability_s.txt", wrdata, frequency, stable_halves(9, 6))
    figures = stability_figures(path)
    assert figures["mu_dm_min"] == pytest.approx(0.19 / 1.805, rel=1e-6)
    assert figures["mu_cm_min"] == pytest.approx(0.19 / 1.805, rel=1e-6)
    assert figures["mu_dm_freq_ghz"] == pytest.approx(frequency[6] / 1e9)
    assert figures["scc11_max"] == pytest.approx(0.9)
    assert figures["scc22_max"] == pytest.approx(0.5)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "benches/stability_post.py"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path, wrdata):
    frequency = np.geomspace(10e6, 20e9, 5)
    write_fourport(tmp_path / "stability_s.txt", wrdata, frequency, stable_halves(5, 1))
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "mu_dm_min = 0.105263" in lines
    assert any(line.startswith("mu_cm_freq_ghz = ") for line in lines)
    assert "sdd11_at_mu_dm = 0.9" in lines
    assert "scc12_scc21_at_mu_cm = 0.9" in lines


def test_post_script_fails_without_a_good_record(tmp_path, wrdata):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "no such record" in run.stderr

    frequency = np.geomspace(10e6, 18e9, 5)
    write_fourport(tmp_path / "stability_s.txt", wrdata, frequency, stable_halves(5, 1))
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "does not span" in run.stderr
    assert "mu_dm_min" not in run.stdout


def mixed_fourport(sdd, scc):
    """Four-port whose differential and common-mode two-ports are sdd and scc, with no conversion."""
    block = np.zeros((4, 4), dtype=complex)
    block[:2, :2], block[2:, 2:] = sdd, scc
    return np.linalg.inv(MIXED_MODE) @ block @ MIXED_MODE


def write_mixed(path, wrdata, frequency, sdd, scc):
    s = np.array([mixed_fourport(dd, cc) for dd, cc in zip(sdd, scc)])
    names, columns = ["frequency"], [frequency]
    for k, name in enumerate(sparameter_names(4)):
        names += [name, name]
        columns += [s[:, k // 4, k % 4].real, s[:, k // 4, k % 4].imag]
    return wrdata(path, names, columns)


def test_terms_of_mu_at_each_mode_minimum(tmp_path, wrdata):
    # the differential minimum lies at point 6 and the common-mode one at
    # point 2, each with S11 != S22 and a loop unlike its neighbours'
    frequency = np.geomspace(10e6, 20e9, 9)
    sdd = [two_port(0.5, 0.1, 2.0, 0.2) for _ in frequency]
    scc = [two_port(0.3, 0.05, 1.0, 0.4) for _ in frequency]
    sdd[6] = two_port(0.9, 0.3, 3.0, 0.5)
    scc[2] = two_port(0.2, 0.4j, 2.5, 0.85)
    assert mu(scc[2]) < mu(scc[0]) and mu(sdd[6]) < mu(sdd[0])
    path = write_mixed(tmp_path / "stability_s.txt", wrdata, frequency, sdd, scc)
    figures = stability_figures(path)

    assert figures["mu_dm_freq_ghz"] == pytest.approx(frequency[6] / 1e9)
    assert figures["mu_cm_freq_ghz"] == pytest.approx(frequency[2] / 1e9)
    assert figures["sdd11_at_mu_dm"] == pytest.approx(0.9)
    assert figures["sdd22_at_mu_dm"] == pytest.approx(0.5)
    assert figures["sdd12_sdd21_at_mu_dm"] == pytest.approx(0.9)
    assert figures["scc11_at_mu_cm"] == pytest.approx(0.2)
    assert figures["scc22_at_mu_cm"] == pytest.approx(0.85)
    assert figures["scc12_scc21_at_mu_cm"] == pytest.approx(1.0)


def test_terms_at_an_edge_between_grid_points():
    # mu least at the 20 GHz edge, which lies between the last two points
    frequency = np.array([1e6, 1e9, 30e9])
    s = np.array([two_port(0.1, 0.1, 1.0, 0.1), two_port(0.3, 0.1, 1.0, 0.2),
                  two_port(0.6, 0.2, 1.0, 0.4)])
    share = math.log(20) / math.log(30)
    s11, s22, loop = terms_at(frequency, s, 20e9)
    assert s11 == pytest.approx(0.3 + share * 0.3)
    assert s22 == pytest.approx(0.2 + share * 0.2)
    assert loop == pytest.approx(0.1 + share * 0.1)
    with pytest.raises(RecordError, match="outside the grid"):
        terms_at(frequency, s, 40e9)
