"""Secant search of the input power that gives a target output power."""

from dataclasses import dataclass, field
from typing import Any, Optional

import numpy as np

MOST_TRIALS = 4
TOLERANCE_DB = 0.02
LARGEST_STEP_DB = 6.0
SLOPE_RANGE = (0.05, 5.0)


@dataclass
class Trial:
    input_dbm: float
    output_dbm: float
    result: Any = None


@dataclass
class Search:
    target_dbm: float
    trials: list = field(default_factory=list)
    reached: Optional[Trial] = None

    @property
    def closest(self):
        return min(self.trials, key=lambda trial: abs(trial.output_dbm - self.target_dbm))


def next_input(trials, target_dbm):
    """Next input power from the last three trials, two, or one.

    Three trials of distinct output give inverse quadratic interpolation,
    which follows the bend of a compressing stage that a secant undershoots.
    """
    last = trials[-1]
    if len(trials) > 2:
        inputs = [trial.input_dbm for trial in trials[-3:]]
        outputs = [trial.output_dbm for trial in trials[-3:]]
        if len(set(outputs)) == 3:
            guess = 0.0
            for k in range(3):
                weight = 1.0
                for other in range(3):
                    if other != k:
                        weight *= (target_dbm - outputs[other]) / (outputs[k] - outputs[other])
                guess += weight * inputs[k]
            step = guess - last.input_dbm
            if np.isfinite(step):
                return last.input_dbm + float(np.clip(step, -LARGEST_STEP_DB, LARGEST_STEP_DB))

    slope = 1.0
    if len(trials) > 1:
        previous = trials[-2]
        run = last.input_dbm - previous.input_dbm
        if run != 0:
            secant = (last.output_dbm - previous.output_dbm) / run
            if SLOPE_RANGE[0] <= secant <= SLOPE_RANGE[1]:
                slope = secant
    step = np.clip((target_dbm - last.output_dbm) / slope, -LARGEST_STEP_DB, LARGEST_STEP_DB)
    return last.input_dbm + float(step)


def secant_search(evaluate, target_dbm, start_dbm, earlier=None,
                  tolerance_db=TOLERANCE_DB, most=MOST_TRIALS):
    """Find the input power for target_dbm of output in at most `most` calls of evaluate.

    evaluate(input_dbm) returns (output_dbm, result). The search is reached
    when a trial lands within tolerance_db of the target. A trial from an
    earlier search, when given, sets the slope of the first step.
    """
    search = Search(target_dbm)
    history = [earlier] if earlier else []
    input_dbm = start_dbm
    for _ in range(most):
        output_dbm, result = evaluate(input_dbm)
        if not np.isfinite(output_dbm):
            raise ValueError(f"output power {output_dbm} at {input_dbm:.3f} dBm input")
        trial = Trial(input_dbm, float(output_dbm), result)
        search.trials.append(trial)
        history.append(trial)
        if abs(trial.output_dbm - target_dbm) <= tolerance_db:
            search.reached = trial
            break
        input_dbm = next_input(history, target_dbm)
    return search


def seed_from_gain(target_dbm, gain_db):
    """First input power to try, from a gain found at another output power."""
    return target_dbm - gain_db
