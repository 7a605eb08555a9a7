"""Single-tone power, gain, efficiency and compression."""

import math

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from .records import RecordError

LOAD_OHM = 50.0
POINTS_PER_CYCLE = 256


def dbm(watts):
    if not watts > 0:
        raise ValueError(f"power {watts} W has no value in dBm")
    return 10 * math.log10(watts / 1e-3)


def watts(power_dbm):
    return 1e-3 * 10 ** (power_dbm / 10)


def available_power(source_peak_v, resistance=LOAD_OHM):
    """Available power of a source of peak open-circuit amplitude Vs: Vs^2 / (8 R)."""
    return source_peak_v**2 / (8 * resistance)


def source_amplitude(available_dbm, resistance=LOAD_OHM):
    return math.sqrt(8 * resistance * watts(available_dbm))


class Window:
    """The last whole cycles of a transient, resampled onto a uniform grid."""

    def __init__(self, time, frequency, cycles, stop=None, points_per_cycle=POINTS_PER_CYCLE):
        time = np.asarray(time, dtype=float)
        if time.ndim != 1 or len(time) < 2:
            raise RecordError("a transient needs at least two time points")
        if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
            raise RecordError("time must be finite and increasing")
        span = cycles / frequency
        end = time[-1]
        if stop is not None and end < stop * (1 - 1e-9):
            raise RecordError(f"record ends at {end:.6g} s, the run was to {stop:.6g} s")
        if end - time[0] < span * (1 - 1e-12):
            raise RecordError(
                f"record of {end - time[0]:.6g} s is shorter than the {cycles}-cycle window")
        self.time = time
        self.frequency = frequency
        self.start = end - span
        self.points_per_cycle = points_per_cycle
        count = cycles * points_per_cycle
        self.grid = self.start + np.arange(count) * (span / count)
        self.inside = time >= self.start

    def resample(self, values):
        values = np.asarray(values, dtype=float)
        if values.shape != self.time.shape:
            raise RecordError(f"{values.shape[0]} values against {self.time.shape[0]} time points")
        if not np.all(np.isfinite(values)):
            raise RecordError("non-finite value in a trace")
        return CubicSpline(self.time, values)(self.grid)

    def phasor(self, values, harmonic=1):
        """Complex peak amplitude of the fundamental or a harmonic, by DFT at exactly that frequency."""
        if not (isinstance(harmonic, int) and 1 <= harmonic < self.points_per_cycle // 2):
            raise ValueError(f"harmonic {harmonic!r} does not fit the grid")
        samples = self.resample(values)
        turns = np.exp(-2j * np.pi * harmonic * self.frequency * self.grid)
        return 2 * np.mean(samples * turns)

    def mean(self, values):
        return float(np.mean(self.resample(values)))

    def _inside(self, values):
        values = np.asarray(values, dtype=float)
        if values.shape != self.time.shape or not np.all(np.isfinite(values)):
            raise RecordError("trace does not match its time points or is not finite")
        return values[self.inside]

    def peak(self, values):
        """Largest magnitude among the simulated points inside the window."""
        return float(np.max(np.abs(self._inside(values))))

    def lowest(self, values):
        """Least value among the simulated points inside the window."""
        return float(np.min(self._inside(values)))


def load_power(phasor, resistance=LOAD_OHM):
    return abs(phasor) ** 2 / (2 * resistance)


def power_added_efficiency(output_w, available_w, supply_w):
    if not supply_w > 0:
        raise ValueError(f"supply power {supply_w} W must be positive for an efficiency")
    return (output_w - available_w) / supply_w


def compression(gain_low_db, gain_high_db):
    """Gain at the low point less gain at the high point: positive is compression."""
    return gain_low_db - gain_high_db


def _curve(input_dbm, output_dbm):
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or len(input_dbm) < 4:
        raise ValueError("a power sweep needs at least four matching points")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise ValueError("non-finite point in the power sweep")
    if np.any(np.diff(input_dbm) <= 0):
        raise ValueError("input power must increase along the sweep")
    return PchipInterpolator(input_dbm, output_dbm - input_dbm)


def _input_for_output(gain, input_dbm, target_dbm):
    def miss(pin):
        return pin + gain(pin) - target_dbm

    low, high = input_dbm[0], input_dbm[-1]
    if miss(low) > 0 or miss(high) < 0:
        raise ValueError(f"the sweep does not reach {target_dbm} dBm output")
    grid = np.linspace(low, high, 2001)
    above = np.nonzero(miss(grid) >= 0)[0][0]
    if above == 0:
        return low
    return brentq(miss, grid[above - 1], grid[above], xtol=1e-9)


def gain_at_output(input_dbm, output_dbm, target_dbm):
    """Gain where a swept curve first reaches target_dbm of output."""
    gain = _curve(input_dbm, output_dbm)
    return float(gain(_input_for_output(gain, np.asarray(input_dbm, float), target_dbm)))


def compression_point(input_dbm, output_dbm, reference_dbm=4.0, drop_db=1.0):
    """First output power above the reference where gain falls drop_db below its value there.

    Returns nan when the sweep never falls that far.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain = _curve(input_dbm, output_dbm)
    start = _input_for_output(gain, input_dbm, reference_dbm)
    floor = float(gain(start)) - drop_db

    def excess(pin):
        return gain(pin) - floor

    grid = np.linspace(start, input_dbm[-1], 4001)
    below = np.nonzero(excess(grid) <= 0)[0]
    if len(below) == 0:
        return math.nan
    first = below[0]
    pin = brentq(excess, grid[first - 1], grid[first], xtol=1e-9)
    return float(pin + gain(pin))
