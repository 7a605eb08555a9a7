"""Figures of one single-tone transient and of the two-target large-signal search."""

import math
from dataclasses import dataclass

import numpy as np

from . import power
from .power import Window

TONE_HZ = 2.44e9
WINDOW_CYCLES = 12
LOW_TARGET_DBM = 4.0
HIGH_TARGET_DBM = 14.0
VDS_RATING_V = 10.5


@dataclass
class Point:
    input_dbm: float
    output_dbm: float
    supply_w: float
    idd_a: float
    peak_vds_v: float
    peak_vdg_v: float
    drift_db: float
    lowest_drain_v: float = math.nan
    lowest_driver_drain_v: float = math.nan
    gate_power_dbm: float = math.nan
    phase_deg: float = math.nan

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm

    @property
    def pae(self):
        return power.power_added_efficiency(
            power.watts(self.output_dbm), power.watts(self.input_dbm), self.supply_w)


def measure_point(time, traces, input_dbm, output, supplies, vdd_current, drains, gates, stop=None,
                  driver_drains=(), gate_feeds=()):
    """Measure one transient over the last WINDOW_CYCLES cycles of the tone.

    supplies maps each source's current vector to its voltage. ngspice gives
    the current into the positive terminal, so a source that delivers power
    reads negative. drains and gates are the power-stage device nodes, in
    matching order, with the sources at ground. gate_feeds pairs each
    power-stage input voltage with the current flowing into that input.
    """
    window = Window(time, TONE_HZ, WINDOW_CYCLES, stop=stop)
    output_phasor = window.phasor(traces[output])
    output_dbm = power.dbm(power.load_power(output_phasor))

    # output phase against the source, a sine of zero phase at time zero
    source_phasor = window.phasor(np.sin(2 * np.pi * TONE_HZ * np.asarray(time, dtype=float)))
    phase_deg = math.degrees(np.angle(output_phasor / source_phasor))

    # same cycle count just before the window, for settling
    before = time <= window.start
    earlier = Window(time[before], TONE_HZ, WINDOW_CYCLES)
    earlier_dbm = power.dbm(power.load_power(earlier.phasor(traces[output][before])))

    supply_w = sum(-volts * window.mean(traces[current]) for current, volts in supplies.items())
    idd_a = -window.mean(traces[vdd_current])
    peak_vds = max(window.peak(traces[drain]) for drain in drains)
    peak_vdg = max(window.peak(traces[drain] - traces[gate]) for drain, gate in zip(drains, gates))
    lowest_drain = min(window.lowest(traces[drain]) for drain in drains)
    lowest_driver = (min(window.lowest(traces[drain]) for drain in driver_drains)
                     if driver_drains else math.nan)
    gate_w = sum(window.mean(traces[volts] * traces[current]) for volts, current in gate_feeds)
    gate_dbm = power.dbm(gate_w) if gate_feeds else math.nan
    return Point(input_dbm, output_dbm, supply_w, idd_a, peak_vds, peak_vdg,
                 output_dbm - earlier_dbm, lowest_drain, lowest_driver, gate_dbm, phase_deg)


def figures(low, high):
    """Bench figures from the searches for the low and high targets.

    A search that did not reach its target gives nan for every figure
    that depends on it.
    """
    nan = float("nan")
    low_point = low.reached.result if low.reached else None
    high_point = high.reached.result if high.reached else None

    def of(point, name, scale=1.0):
        return scale * getattr(point, name) if point else nan

    result = {
        "pout_low_dbm": of(low_point, "output_dbm"),
        "pout_high_dbm": of(high_point, "output_dbm"),
        "pin_low_dbm": of(low_point, "input_dbm"),
        "pin_high_dbm": of(high_point, "input_dbm"),
        "gain_low_db": of(low_point, "gain_db"),
        "gain_high_db": of(high_point, "gain_db"),
        "compression_db": power.compression(low_point.gain_db, high_point.gain_db)
        if low_point and high_point else nan,
        "pae_high_pct": of(high_point, "pae", 100),
        "idd_high_ma": of(high_point, "idd_a", 1e3),
        "peak_vds_v": of(high_point, "peak_vds_v"),
        "peak_vdg_v": of(high_point, "peak_vdg_v"),
        "pout_high_drift_db": of(high_point, "drift_db"),
        "lowest_drain_v": of(high_point, "lowest_drain_v"),
        "lowest_driver_drain_v": of(high_point, "lowest_driver_drain_v"),
        "gate_power_dbm": of(high_point, "gate_power_dbm"),
        "vds_rating_v": VDS_RATING_V,
    }
    return result
