"""Behavioural model of pa_top fitted to single-tone transients and a .noise run at one corner."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirouette_pa import noise, single_tone  # noqa: E402
from pirouette_pa.burst import backoff_case, spectrum  # noqa: E402
from pirouette_pa.model import CHOSEN_FORM, Points, fit_model, write_points  # noqa: E402
from pirouette_pa.records import RecordError, read_wrdata  # noqa: E402
from pirouette_pa.tone_bench import ToneBench, run_bench  # noqa: E402

# Fit points: the first at about 10 dB below the 4 dBm point of a typical gain,
# the last 3 dB beyond the 14 dBm point, with 1.5 dB for the compression there
FIT_POINTS = 6
FIRST_INPUT_DBM = -24.0
BEYOND_HIGH_DB = 3.0
COMPRESSION_ALLOWANCE_DB = 1.5

# The fast corners at 2.75 V have not lost 1 dB of gain there, so the sweep
# goes on in 3 dB steps until the fit finds the 1 dB point
EXTENSION_STEP_DB = 3.0
MOST_EXTENSIONS = 3
BACKOFF_DB = 6.0
BURST_SEED = 2440

NOISE_DECK = """\
* pa_top output and input-referred noise from 2.40 to 2.48 GHz
{setup}
* 50 Ohm source, noiseless load so that the floor is the amplifier's and the source's
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50 noisy=0

* KLU breaks .noise
.options sparse

.control
set num_threads=1
noise v(rf_out) vsource lin 3 2.40e9 2.48e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {record} onoise_spectrum inoise_spectrum
.endc
.end
"""


def as_points(points):
    points = sorted(points, key=lambda point: point.input_dbm)
    return Points(input_dbm=np.array([point.input_dbm for point in points]),
                  output_dbm=np.array([point.output_dbm for point in points]),
                  phase_deg=np.array([point.phase_deg for point in points]),
                  supply_w=np.array([point.supply_w for point in points]))


class Bench(ToneBench):
    def __init__(self):
        super().__init__("model.log")
        self.transient_seconds = []
        self.temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(self.temp_c):
            sys.exit("model: SIGNOFF_TEMP is not set")

    def point(self, label, input_dbm):
        point = self.simulate(label, input_dbm)
        self.transient_seconds.append(self.cpu_seconds[-1])
        self.note(f"{label}: input {input_dbm:.4f} dBm, output {point.output_dbm:.4f} dBm,"
                  f" gain {point.gain_db:.4f} dB, phase {point.phase_deg:.2f} deg,"
                  f" drift {point.drift_db:.4f} dB, cpu {self.cpu_seconds[-1]:.1f} s")
        return point

    def noise(self):
        """Output noise floor in dBm/Hz and noise figure at 2.44 GHz."""
        record = self.run_deck("noise", NOISE_DECK.format(setup=self.setup(), record="noise.txt"),
                               "noise.txt")
        names, data = read_wrdata(record)
        if [name.lower() for name in names] != ["frequency", "onoise_spectrum", "inoise_spectrum"]:
            raise RecordError(f"{record}: columns {names}")
        row = int(np.argmin(np.abs(data[:, 0] - single_tone.TONE_HZ)))
        if abs(data[row, 0] - single_tone.TONE_HZ) > 1e6:
            raise RecordError(f"{record}: no point at 2.44 GHz")
        floor = noise.floor_dbm_hz(data[row, 1])
        figure = noise.noise_figure_db(data[row, 2], temp_c=self.temp_c)
        self.note(f"noise: output {data[row, 1]:.4g} V/rtHz, input-referred {data[row, 2]:.4g} V/rtHz,"
                  f" floor {floor:.2f} dBm/Hz, noise figure {figure:.2f} dB (estimate from .noise)")
        return floor, figure

    def sweep(self, form=CHOSEN_FORM, floor=math.nan, figure=math.nan):
        """Fit points and the model fitted to them with the given AM-AM form."""
        first = self.point("fit_1", FIRST_INPUT_DBM)
        top = (single_tone.HIGH_TARGET_DBM - first.gain_db + BEYOND_HIGH_DB
               + COMPRESSION_ALLOWANCE_DB)
        inputs = np.linspace(FIRST_INPUT_DBM, top, FIT_POINTS)
        points = [first] + [self.point(f"fit_{k + 1}", float(pin))
                            for k, pin in enumerate(inputs[1:], start=1)]

        model, errors = fit_model(as_points(points), floor, figure, form=form)
        extensions = 0
        while (not math.isfinite(model.op1db_dbm(single_tone.LOW_TARGET_DBM))
               and extensions < MOST_EXTENSIONS):
            extensions += 1
            top += EXTENSION_STEP_DB
            points.append(self.point(f"fit_{len(points) + 1}", top))
            model, errors = fit_model(as_points(points), floor, figure, form=form)
        return points, model, errors

    def run(self):
        floor, figure = self.noise()
        points, model, errors = self.sweep(CHOSEN_FORM, floor, figure)

        fitted = as_points(points)
        write_points(self.folder / "fit_points.csv", fitted)
        (self.folder / "model.txt").write_text(model.describe() + "\n")
        self.note(model.describe())

        figures = {
            "op1db_dbm": model.op1db_dbm(single_tone.LOW_TARGET_DBM),
            "noise_floor_dbm_hz": floor,
            "noise_figure_db": figure,
        }

        # Point kept out of the fit, at the input the model gives for 14 dBm. An
        # amplifier that never reaches 14 dBm leaves the check and its figures as nan.
        high_input = model.input_for_output(single_tone.HIGH_TARGET_DBM)
        if math.isfinite(high_input):
            check = self.point("check", high_input)
            write_points(self.folder / "transistor_points.csv", as_points(points + [check]))
            model_gain = model.gain_db(high_input)
            figures.update({
                "model_gain_high_db": model_gain,
                "gain_error_db": abs(model_gain - check.gain_db),
                "check_gain_db": check.gain_db,
                "check_output_dbm": check.output_dbm,
                "am_pm_high_deg": model.phase_deg(high_input) - model.phase_deg(fitted.input_dbm[0]),
            })
        else:
            self.note(f"model: the fit reaches {model.output_dbm(fitted.input_dbm[-1]):.2f} dBm at most,"
                      " so there is no 14 dBm point to check")
            write_points(self.folder / "transistor_points.csv", fitted)
            figures.update({name: math.nan for name in (
                "model_gain_high_db", "gain_error_db", "check_gain_db", "check_output_dbm",
                "am_pm_high_deg")})
        for name, error in errors.items():
            figures[f"held_out_rms_{name.lower()}_db"] = error

        case = backoff_case(model, backoff_db=BACKOFF_DB, seed=BURST_SEED)
        figures["backoff_output_dbm"] = case.output_dbm
        figures["acpr_dbc"] = case.acpr_dbc
        if math.isfinite(case.acpr_dbc):
            figures["backoff_above_range_pct"] = 100 * model.share_above_range(case.input_envelope)
            self.write_spectra(case)

        figures["fit_points"] = len(points)
        figures["transients"] = len(self.transient_seconds)
        figures["seconds_per_transient"] = float(np.mean(self.transient_seconds))
        return figures

    def write_spectra(self, case):
        frequency, source = spectrum(case.input_envelope, case.sample_rate)
        _, output = spectrum(case.output_envelope, case.sample_rate)
        table = np.column_stack([frequency, source, output])
        np.savetxt(self.folder / "backoff_spectrum.csv", table, delimiter=",",
                   header="frequency_hz,input_w_per_hz,output_w_per_hz", comments="")


if __name__ == "__main__":
    run_bench(Bench)
