"""16-QAM burst, its spectrum and ACPR, and the back-off case through the model."""

import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.signal import welch

from . import power

SEED = 1
SEGMENT = 1024
BACKOFF_SYMBOLS = 1000
BACKOFF_SYMBOL_RATE = 10e6
BACKOFF_ROLLOFF = 0.35


def rrc_taps(rolloff, samples_per_symbol, span_symbols):
    """Root-raised-cosine pulse over span_symbols symbols, unit energy.

    h(t) = [sin(pi t (1 - r)) + 4 r t cos(pi t (1 + r))] / [pi t (1 - (4 r t)^2)]
    with t in symbol periods and r the roll-off.
    """
    half = span_symbols * samples_per_symbol // 2
    t = np.arange(-half, half + 1) / samples_per_symbol
    r = rolloff
    with np.errstate(divide="ignore", invalid="ignore"):
        taps = ((np.sin(np.pi * t * (1 - r)) + 4 * r * t * np.cos(np.pi * t * (1 + r)))
                / (np.pi * t * (1 - (4 * r * t) ** 2)))

    # limits at t = 0 and t = +-1/(4r)
    taps[t == 0] = 1 - r + 4 * r / np.pi
    edge = np.isclose(np.abs(t), 1 / (4 * r))
    taps[edge] = r / math.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * r))
                                     + (1 - 2 / np.pi) * np.cos(np.pi / (4 * r)))
    return taps / math.sqrt(np.sum(taps**2))


def qam16_burst(symbols=BACKOFF_SYMBOLS, symbol_rate=BACKOFF_SYMBOL_RATE, rolloff=BACKOFF_ROLLOFF,
                samples_per_symbol=16, span_symbols=16, seed=SEED):
    """Random 16-QAM symbols shaped by an RRC FIR, scaled to unit mean power.

    The burst keeps the filter's ramps at both ends, so it starts and ends at
    zero. Returns the envelope and its sample rate.
    """
    generator = np.random.default_rng(seed)
    levels = np.array([-3.0, -1.0, 1.0, 3.0])
    values = (levels[generator.integers(0, 4, symbols)]
              + 1j * levels[generator.integers(0, 4, symbols)])

    impulses = np.zeros(symbols * samples_per_symbol, dtype=complex)
    impulses[::samples_per_symbol] = values
    envelope = np.convolve(impulses, rrc_taps(rolloff, samples_per_symbol, span_symbols))
    return scale_to_power(envelope, power.dbm(1.0)), symbol_rate * samples_per_symbol


def mean_dbm(envelope):
    return power.dbm(float(np.mean(np.abs(envelope) ** 2)))


def scale_to_power(envelope, average_dbm):
    envelope = np.asarray(envelope, dtype=complex)
    mean = float(np.mean(np.abs(envelope) ** 2))
    if not mean > 0:
        raise ValueError("an envelope of no power cannot be scaled")
    return envelope * math.sqrt(power.watts(average_dbm) / mean)


def spectrum(envelope, sample_rate):
    """Two-sided power density in W/Hz, Welch with Hann segments of SEGMENT samples and half overlap."""
    envelope = np.asarray(envelope, dtype=complex)
    if len(envelope) < SEGMENT:
        raise ValueError(f"{len(envelope)} samples, a spectrum needs at least {SEGMENT}")
    frequency, density = welch(envelope, fs=sample_rate, window="hann", nperseg=SEGMENT,
                               noverlap=SEGMENT // 2, detrend=False, return_onesided=False,
                               scaling="density")
    return np.fft.fftshift(frequency), np.fft.fftshift(density)


def channel_power(frequency, density, centre_hz, width_hz):
    inside = np.abs(frequency - centre_hz) <= width_hz / 2
    return float(np.sum(density[inside]) * (frequency[1] - frequency[0]))


def acpr_dbc(envelope, sample_rate, channel_hz=13.5e6, offset_hz=20e6):
    """Adjacent channel power over the main channel's, both channel_hz wide.

    Returns the worse side, the lower side and the upper side in dBc.
    """
    if offset_hz + channel_hz / 2 > sample_rate / 2:
        raise ValueError(f"adjacent channel lies beyond {sample_rate / 2:.6g} Hz")
    frequency, density = spectrum(envelope, sample_rate)
    main = channel_power(frequency, density, 0.0, channel_hz)
    lower = 10 * math.log10(channel_power(frequency, density, -offset_hz, channel_hz) / main)
    upper = 10 * math.log10(channel_power(frequency, density, offset_hz, channel_hz) / main)
    return max(lower, upper), lower, upper


class Backoff(NamedTuple):
    input_envelope: np.ndarray
    output_envelope: np.ndarray
    sample_rate: float
    output_dbm: float
    acpr_dbc: float


def backoff_case(model, backoff_db=6.0, seed=SEED):
    """The 16-QAM burst at an average output backoff_db below the model's OP1dB.

    The input scale is searched on the noiseless average output, and the
    noise floor is then added by the model. Output power and ACPR are nan,
    with no envelopes, when the model has no OP1dB.
    """
    burst, sample_rate = qam16_burst(seed=seed)
    op1db = model.op1db_dbm()
    if math.isnan(op1db):
        return Backoff(None, None, sample_rate, math.nan, math.nan)
    target = op1db - backoff_db

    def miss(input_dbm):
        scaled = scale_to_power(burst, input_dbm)
        return mean_dbm(model.complex_gain(np.abs(scaled)) * scaled) - target

    guess = target - model.gain_db(model.input_range_dbm[0])
    low, high = guess - 10, guess + 10
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"no input from {low:.2f} to {high:.2f} dBm gives {target:.2f} dBm average")
    source = scale_to_power(burst, brentq(miss, low, high, xtol=1e-6))

    output = model.amplify(source, sample_rate, seed)
    return Backoff(source, output, sample_rate, mean_dbm(output),
                   acpr_dbc(output, sample_rate)[0])
