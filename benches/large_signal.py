"""Single-tone large-signal bench of pa_top at 2.44 GHz, searched to 4 dBm and 14 dBm output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirouette_pa import single_tone  # noqa: E402
from pirouette_pa.search import secant_search, seed_from_gain  # noqa: E402
from pirouette_pa.tone_bench import ToneBench, run_bench  # noqa: E402

LOW_START_DBM = -14.0


class Bench(ToneBench):
    drive_budget = True

    def __init__(self):
        super().__init__("search.log")

    def run(self):
        low = secant_search(self.evaluator("low"), single_tone.LOW_TARGET_DBM, LOW_START_DBM)

        # Without a reached low point, the closest one still seeds the high search
        seed = low.reached or low.closest
        high = secant_search(self.evaluator("high"), single_tone.HIGH_TARGET_DBM,
                             seed_from_gain(single_tone.HIGH_TARGET_DBM, seed.result.gain_db),
                             earlier=seed)
        for search in (low, high):
            if search.reached is None:
                self.note(f"{search.target_dbm} dBm not reached, closest"
                          f" {search.closest.output_dbm:.4f} dBm")

        figures = single_tone.figures(low, high)
        figures.update(single_tone.budget_figures(low, high))
        figures["transients"] = len(self.cpu_seconds)
        figures["seconds_per_transient"] = sum(self.cpu_seconds) / len(self.cpu_seconds)
        return figures


if __name__ == "__main__":
    run_bench(Bench)
