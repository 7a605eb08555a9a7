"""Figures of one single-tone transient and of the two-target large-signal search."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import power
from .drive_budget import INPUT_BRANCHES, branch_power, harmonic_dbc, tone_power
from .power import Window
from .records import RecordError

TONE_HZ = 2.44e9
WINDOW_CYCLES = 12
LOW_TARGET_DBM = 4.0
HIGH_TARGET_DBM = 14.0
VDS_RATING_V = 10.5


@dataclass
class BudgetVectors:
    """Vectors of the drive budget, each feed a (voltage, current) pair.

    driver_feeds carry the driver's output into the interstage and
    drain_feeds the power stage's into the output balun, both with the
    current leaving the stage. The supply leads carry their current from
    the tap toward vdd. branches maps each branch of the power stage's
    input to its pairs (see drive_budget.probes).
    """
    driver_feeds: list
    drain_feeds: list
    stage_supply: str
    driver_supply: str
    branches: dict
    gate_pins: list = field(default_factory=list)
    drain_pins: list = field(default_factory=list)

    @property
    def vectors(self):
        names = [name for pair in self.driver_feeds + self.drain_feeds for name in pair]
        names += [self.stage_supply, self.driver_supply]
        names += [name for pairs in self.branches.values() for pair in pairs for name in pair]
        names += [name for pair in self.gate_pins + self.drain_pins for name in pair]
        return names


@dataclass
class Budget:
    driver_dbm: float
    stage_input_dbm: float
    stage_output_dbm: float
    branch_mw: dict
    power_stage_idd_a: float
    driver_idd_a: float
    harmonic2_dbc: float
    harmonic3_dbc: float
    gate_path_mw: float = 0.0
    drain_path_mw: float = 0.0

    @property
    def devices_mw(self):
        taken = sum(self.branch_mw.get(name, 0.0) for name in INPUT_BRANCHES) + self.gate_path_mw
        return power.watts(self.stage_input_dbm) * 1e3 - taken


def measure_budget(window, traces, vectors, gate_feeds, output):
    """Drive budget of one transient, every power at the tone."""
    def feed_w(pairs):
        return sum(tone_power(window, traces[volts], traces[amperes]) for volts, amperes in pairs)

    def feed_dbm(pairs):
        return power.dbm(feed_w(pairs))

    if not gate_feeds:
        raise ValueError("the drive budget needs the power stage's input feeds")
    wanted = vectors.vectors + [name for pair in gate_feeds for name in pair] + [output]
    missing = [name for name in wanted if name not in traces]
    if missing:
        raise RecordError(f"no vector {', '.join(missing)} for the drive budget")

    # The drawn stage's resistance sits in pa_core between these pins and the
    # feeds, so what it takes is the difference of the two powers
    gate_path_mw = 1e3 * (feed_w(gate_feeds) - feed_w(vectors.gate_pins)) if vectors.gate_pins else 0.0
    drain_path_mw = 1e3 * (feed_w(vectors.drain_pins) - feed_w(vectors.drain_feeds)) if vectors.drain_pins else 0.0
    return Budget(
        driver_dbm=feed_dbm(vectors.driver_feeds),
        stage_input_dbm=feed_dbm(gate_feeds),
        stage_output_dbm=feed_dbm(vectors.drain_feeds),
        branch_mw={name: 1e3 * branch_power(window, traces, pairs)
                   for name, pairs in vectors.branches.items()},
        power_stage_idd_a=-window.mean(traces[vectors.stage_supply]),
        driver_idd_a=-window.mean(traces[vectors.driver_supply]),
        harmonic2_dbc=harmonic_dbc(window, traces[output], 2),
        harmonic3_dbc=harmonic_dbc(window, traces[output], 3),
        gate_path_mw=gate_path_mw,
        drain_path_mw=drain_path_mw)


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
    budget: Budget = field(default=None, repr=False)

    @property
    def gain_db(self):
        return self.output_dbm - self.input_dbm

    @property
    def pae(self):
        return power.power_added_efficiency(
            power.watts(self.output_dbm), power.watts(self.input_dbm), self.supply_w)


def measure_point(time, traces, input_dbm, output, supplies, vdd_current, drains, gates, stop=None,
                  driver_drains=(), gate_feeds=(), budget=None):
    """Measure one transient over the last WINDOW_CYCLES cycles of the tone.

    supplies maps each source's current vector to its voltage. ngspice gives
    the current into the positive terminal, so a source that delivers power
    reads negative. drains and gates are the power-stage device nodes, in
    matching order, with the sources at ground. gate_feeds pairs each
    power-stage input voltage with the current flowing into that input.
    budget, a BudgetVectors, adds the drive budget to the point.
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
    spent = measure_budget(window, traces, budget, gate_feeds, output) if budget else None
    return Point(input_dbm, output_dbm, supply_w, idd_a, peak_vds, peak_vdg,
                 output_dbm - earlier_dbm, lowest_drain, lowest_driver, gate_dbm, phase_deg, spent)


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


BRANCH_FIGURES = {"series": "gate_series_mw", "gate_to_gate": "gate_to_gate_mw",
                  "neutralization": "neutralization_mw", "drain_shunt": "drain_shunt_mw"}


def budget_figures(low, high):
    """Drive budget at the high point, and the driver's own compression between the two.

    Searches that did not reach their targets give nan, as in figures().
    """
    nan = float("nan")
    low_point = low.reached.result if low.reached else None
    high_point = high.reached.result if high.reached else None
    for point in (low_point, high_point):
        if point is not None and point.budget is None:
            raise ValueError("a point of the search carries no drive budget")

    spent = high_point.budget if high_point else None

    def of(name, scale=1.0):
        return scale * getattr(spent, name) if spent else nan

    def driver_gain(point):
        return point.budget.driver_dbm - point.input_dbm

    result = {
        "driver_pout_dbm": of("driver_dbm"),
        "driver_compression_db": power.compression(driver_gain(low_point), driver_gain(high_point))
        if low_point and high_point else nan,
        "interstage_loss_db": spent.driver_dbm - spent.stage_input_dbm if spent else nan,
        "stage_pin_dbm": of("stage_input_dbm"),
    }
    for branch, name in BRANCH_FIGURES.items():
        result[name] = spent.branch_mw.get(branch, 0.0) if spent else nan
    result.update({
        "gate_path_mw": of("gate_path_mw"),
        "drain_path_mw": of("drain_path_mw"),
        "stage_devices_mw": of("devices_mw"),
        "stage_pout_dbm": of("stage_output_dbm"),
        "stage_gain_db": spent.stage_output_dbm - spent.stage_input_dbm if spent else nan,
        "idd_power_stage_ma": of("power_stage_idd_a", 1e3),
        "idd_driver_ma": of("driver_idd_a", 1e3),
        "harmonic2_dbc": of("harmonic2_dbc"),
        "harmonic3_dbc": of("harmonic3_dbc"),
    })
    return result
