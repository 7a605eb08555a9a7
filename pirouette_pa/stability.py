"""Mixed-mode S-parameters and the Edwards-Sinsky stability factors."""

import numpy as np

from .records import RecordError, read_sparameters

# Ports 1 and 2 form the first differential pair, ports 3 and 4 the second
MIXED_MODE = np.array([[1, -1, 0, 0],
                       [0, 0, 1, -1],
                       [1, 1, 0, 0],
                       [0, 0, 1, 1]]) / np.sqrt(2)


def mixed_mode(s):
    """Split a four-port into Sdd, Sdc, Scd and Scc, each of shape (..., 2, 2)."""
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (4, 4):
        raise ValueError(f"expected four-port S-parameters, got shape {s.shape}")
    mixed = MIXED_MODE @ s @ np.linalg.inv(MIXED_MODE)
    return mixed[..., :2, :2], mixed[..., :2, 2:], mixed[..., 2:, :2], mixed[..., 2:, 2:]


def mu(s):
    """mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_prime(s):
    """mu with the two ports exchanged."""
    s = np.asarray(s, dtype=complex)
    return mu(s[..., ::-1, ::-1])


def band(frequency, low, high):
    """Mask of the points from low to high, failing unless the grid spans both ends."""
    frequency = np.asarray(frequency, dtype=float)
    slack = 1e-6
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise RecordError(
            f"grid {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not span {low:.6g} to {high:.6g} Hz")
    return (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))


def least(frequency, values, low, high):
    """Smallest value from low to high, and the frequency where it falls.

    Band edges that fall between grid points get a value interpolated on
    log frequency, so a minimum at the edge is not missed by a coarse grid.
    """
    inside = band(frequency, low, high)
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise RecordError("non-finite value on the frequency grid")
    where = list(frequency[inside])
    found = list(values[inside])
    for edge in (low, high):
        if not np.any(np.isclose(frequency, edge, rtol=1e-6, atol=0)):
            where.append(edge)
            found.append(float(np.interp(np.log(edge), np.log(frequency), values)))
    index = int(np.argmin(found))
    return float(found[index]), float(where[index])


def largest(frequency, values, low, high):
    value, where = least(frequency, -np.asarray(values, dtype=float), low, high)
    return -value, where


def at(frequency, values, where):
    """Value at one frequency of the grid, or between two points on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not frequency[0] * (1 - 1e-6) <= where <= frequency[-1] * (1 + 1e-6):
        raise RecordError(f"{where:.6g} Hz lies outside the grid")
    return float(np.interp(np.log(where), np.log(frequency), values))


def terms_at(frequency, s, where):
    """|S11|, |S22| and |S12 S21| of a two-port at one frequency."""
    return (at(frequency, abs(s[:, 0, 0]), where),
            at(frequency, abs(s[:, 1, 1]), where),
            at(frequency, abs(s[:, 0, 1] * s[:, 1, 0]), where))


LOW_HZ = 10e6
HIGH_HZ = 20e9


def stability_figures(path, low=LOW_HZ, high=HIGH_HZ):
    """Least differential and common-mode mu, the largest |Scc11| and |Scc22|, and
    the terms of mu of each mode's two-port where its mu is least."""
    frequency, s = read_sparameters(path, 4)
    if not np.all(np.isfinite(s)):
        raise RecordError(f"{path}: non-finite S-parameter")
    sdd, _, _, scc = mixed_mode(s)
    mu_dm, at_dm = least(frequency, mu(sdd), low, high)
    mu_cm, at_cm = least(frequency, mu(scc), low, high)
    scc11, _ = largest(frequency, abs(scc[:, 0, 0]), low, high)
    scc22, _ = largest(frequency, abs(scc[:, 1, 1]), low, high)
    figures = {
        "mu_dm_min": mu_dm,
        "mu_dm_freq_ghz": at_dm / 1e9,
        "mu_cm_min": mu_cm,
        "mu_cm_freq_ghz": at_cm / 1e9,
        "scc11_max": scc11,
        "scc22_max": scc22,
    }
    figures.update(zip(("sdd11_at_mu_dm", "sdd22_at_mu_dm", "sdd12_sdd21_at_mu_dm"),
                       terms_at(frequency, sdd, at_dm)))
    figures.update(zip(("scc11_at_mu_cm", "scc22_at_mu_cm", "scc12_scc21_at_mu_cm"),
                       terms_at(frequency, scc, at_cm)))
    return figures
