"""Figures of pa_top driven into a line that ends in a mismatched load, and of its ringing once the drive is removed."""

import cmath
import math
from dataclasses import dataclass

import numpy as np

from . import power
from .power import Window
from .records import RecordError

LINE_OHM = 50.0
PHASES = 8


@dataclass
class Termination:
    vswr: float
    load_ohm: float
    delay_s: float


def reflection_at_input(load_ohm, delay_s, frequency, line_ohm=LINE_OHM):
    """Reflection coefficient looking into a lossless line of delay delay_s that ends in load_ohm."""
    at_load = (load_ohm - line_ohm) / (load_ohm + line_ohm)
    return at_load * cmath.exp(-2j * 2 * math.pi * frequency * delay_s)


def terminations(vswr, frequency, phases=PHASES, line_ohm=LINE_OHM):
    """Loads and line delays that turn the reflection at the input through `phases` equal steps.

    The first half uses line_ohm * vswr and the second line_ohm / vswr, whose
    reflection is already turned by 180 degrees, so the longest line is
    shorter than a quarter of a cycle. A delay of zero means no line.
    """
    if not vswr > 1:
        raise ValueError(f"VSWR {vswr} must be above 1")
    if phases % 2:
        raise ValueError(f"{phases} phases cannot be split between the two loads")
    half = phases // 2
    result = []
    for load_ohm in (line_ohm * vswr, line_ohm / vswr):
        for step in range(half):
            result.append(Termination(vswr, load_ohm, step / (2 * phases * frequency)))
    return result


@dataclass
class MismatchPoint:
    input_dbm: float
    delivered_dbm: float
    supply_w: float
    peak_vds_v: float
    peak_vdg_v: float
    drift_db: float
    driven_swing_v: float
    ring_swing_v: float
    late_swing_v: float

    @property
    def pae(self):
        if not self.supply_w > 0:
            return math.nan
        return power.power_added_efficiency(
            power.watts(self.delivered_dbm), power.watts(self.input_dbm), self.supply_w)

    @property
    def ring_ratio(self):
        return self.ring_swing_v / self.driven_swing_v

    @property
    def late_ratio(self):
        return self.late_swing_v / self.driven_swing_v


def _span(time, values, start, end):
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape or not np.all(np.isfinite(values)):
        raise RecordError("trace does not match its time points or is not finite")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"fewer than two points between {start:.6g} s and {end:.6g} s")
    return values[inside]


def half_swing(time, values, start, end):
    """Half the peak-to-peak value between start and end, which ignores an offset."""
    span = _span(time, values, start, end)
    return float(np.max(span) - np.min(span)) / 2


def measure_mismatch(time, traces, input_dbm, load_node, load_ohm, supplies, drains, gates,
                     removal_s, ring_start_s, frequency, cycles):
    """Measure one transient whose drive is held until removal_s and then ramped away.

    Power, supply and peak voltages come from the last `cycles` cycles before
    removal_s. Delivered power is that in the load resistor at load_node.
    Peak voltages also take in everything after the window, so a swing
    thrown up by the removal counts. Ringing is half the peak-to-peak
    differential drain voltage from ring_start_s to the end of the record,
    and again over the second half of that span alone, to show its decay.
    """
    time = np.asarray(time, dtype=float)
    if not time[0] < removal_s < ring_start_s < time[-1]:
        raise RecordError(f"record from {time[0]:.6g} to {time[-1]:.6g} s does not hold removal at"
                          f" {removal_s:.6g} s and ringing from {ring_start_s:.6g} s")
    driven = time <= removal_s
    window = Window(time[driven], frequency, cycles)
    delivered_dbm = power.dbm(power.load_power(window.phasor(traces[load_node][driven]), load_ohm))

    before = time[driven] <= window.start
    earlier = Window(time[driven][before], frequency, cycles)
    earlier_dbm = power.dbm(power.load_power(
        earlier.phasor(traces[load_node][driven][before]), load_ohm))

    supply_w = sum(-volts * window.mean(traces[current][driven]) for current, volts in supplies.items())
    end = time[-1]
    peak_vds = max(np.max(np.abs(_span(time, traces[drain], window.start, end))) for drain in drains)
    peak_vdg = max(np.max(np.abs(_span(time, traces[drain] - traces[gate], window.start, end)))
                   for drain, gate in zip(drains, gates))

    differential = np.asarray(traces[drains[0]], dtype=float) - np.asarray(traces[drains[1]], dtype=float)
    driven_swing = half_swing(time, differential, window.start, removal_s)
    ring_swing = half_swing(time, differential, ring_start_s, end)
    late_swing = half_swing(time, differential, (ring_start_s + end) / 2, end)
    if not driven_swing > 0:
        raise RecordError("no differential drain swing under drive")
    return MismatchPoint(input_dbm, delivered_dbm, supply_w, float(peak_vds), float(peak_vdg),
                         delivered_dbm - earlier_dbm, driven_swing, ring_swing, late_swing)


def summarize(points, reference_dbm, suffix):
    """Least and largest figures over the phases of one VSWR, named with suffix (e.g. vswr3).

    points is a list of MismatchPoint, or None for a phase that could not be
    measured. A figure over the phases is nan unless every phase gave it.
    """
    def over(values, pick):
        if not values or any(value is None or not math.isfinite(value) for value in values):
            return math.nan
        return pick(values)

    def of(name, scale=1.0, offset=0.0):
        return [None if point is None else scale * getattr(point, name) + offset for point in points]

    change = of("delivered_dbm", offset=-reference_dbm)
    pae = of("pae", scale=100)
    drift = [None if value is None else abs(value) for value in of("drift_db")]
    return {
        f"pout_change_min_db_{suffix}": over(change, min),
        f"pout_change_max_db_{suffix}": over(change, max),
        f"pae_min_pct_{suffix}": over(pae, min),
        f"pae_max_pct_{suffix}": over(pae, max),
        f"peak_vds_max_v_{suffix}": over(of("peak_vds_v"), max),
        f"peak_vdg_max_v_{suffix}": over(of("peak_vdg_v"), max),
        f"ring_ratio_max_{suffix}": over(of("ring_ratio"), max),
        f"ring_late_ratio_max_{suffix}": over(of("late_ratio"), max),
        f"drift_max_db_{suffix}": over(drift, max),
    }
