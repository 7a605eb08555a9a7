"""pa_top at the matched 14 dBm drive into a line that ends in VSWR 2:1 and 3:1 loads, at eight phases.

Run at one corner through signoff (benches/load_mismatch.toml), or with
--report FOLDER FILE COMMIT to gather the corners' figures into a document.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirouette_pa import mismatch, single_tone, tone_bench  # noqa: E402
from pirouette_pa.records import RecordError, read_figures, read_transient  # noqa: E402
from pirouette_pa.search import secant_search, seed_from_gain  # noqa: E402
from pirouette_pa.tone_bench import ToneBench, run_bench  # noqa: E402

VSWRS = [2, 3]
CORNERS = ["tt", "ss_hot", "ff_hot"]

# Drive held as long as in the matched bench, so that both measuring windows
# hold the same 12 cycles, then ramped down over one cycle
REMOVAL_S = tone_bench.STOP_S
RING_DELAY_S = 3e-9
STOP_S = REMOVAL_S + 5e-9

# a gain a little below the corners' least, so the first step overshoots less often
SEED_GAIN_DB = 17.0

LOAD_NODE = "v(load)"
VECTORS = ([tone_bench.OUTPUT, LOAD_NODE, tone_bench.VDD_CURRENT, "i(vvdd_logic)", "i(viref_rail)"]
           + tone_bench.DRAINS + tone_bench.GATES)



def line_and_load(termination):
    if termination.delay_s == 0:
        return f"rload_line rf_out load 0\nrload load 0 {termination.load_ohm:.9g}"
    return (f"tline rf_out 0 load 0 z0={mismatch.LINE_OHM:g} td={termination.delay_s:.9g}\n"
            f"rload load 0 {termination.load_ohm:.9g}")


def phase_deg(termination):
    reflection = mismatch.reflection_at_input(termination.load_ohm, termination.delay_s,
                                              single_tone.TONE_HZ)
    return math.degrees(math.atan2(reflection.imag, reflection.real)) % 360


class Bench(ToneBench):
    def __init__(self):
        super().__init__("mismatch.log")

    def matched(self):
        target = single_tone.HIGH_TARGET_DBM
        return secant_search(self.evaluator("matched"), target, seed_from_gain(target, SEED_GAIN_DB))

    def removal_deck(self, label, input_dbm, termination):
        load = line_and_load(termination) if termination else "rload_line rf_out load 0\nrload load 0 50"
        return self.deck(label, input_dbm, load=load, vectors=VECTORS, stop=STOP_S, removal=REMOVAL_S)

    def mismatched(self, label, input_dbm, termination):
        record = self.run_deck(label, self.removal_deck(label, input_dbm, termination), f"{label}.txt")
        time, traces = read_transient(record, VECTORS)
        load_ohm = termination.load_ohm if termination else mismatch.LINE_OHM
        point = mismatch.measure_mismatch(
            time, traces, input_dbm, LOAD_NODE, load_ohm, self.supplies, tone_bench.DRAINS,
            tone_bench.GATES, REMOVAL_S, REMOVAL_S + RING_DELAY_S, single_tone.TONE_HZ,
            single_tone.WINDOW_CYCLES)
        self.note(f"{label}: delivered {point.delivered_dbm:.4f} dBm, PAE {100 * point.pae:.2f}%,"
                  f" peak Vds {point.peak_vds_v:.3f} V, peak Vdg {point.peak_vdg_v:.3f} V,"
                  f" drift {point.drift_db:.4f} dB, ringing {point.ring_ratio:.3g},"
                  f" cpu {self.cpu_seconds[-1]:.1f} s")
        return point

    def run(self):
        search = self.matched()
        if search.reached is None:
            self.note(f"{search.target_dbm} dBm not reached, closest {search.closest.output_dbm:.4f} dBm;"
                      " the mismatched runs use its input")
        reference = search.reached or search.closest
        input_dbm = reference.input_dbm

        figures = {
            "pin_dbm": input_dbm,
            "pout_matched_dbm": reference.output_dbm,
            "pae_matched_pct": 100 * reference.result.pae,
            "matched_reached": int(search.reached is not None),
        }

        # matched load through the same removal deck, for its ringing
        matched = self.mismatched("matched_removal", input_dbm, None)
        figures["ring_ratio_matched"] = matched.ring_ratio
        figures["ring_late_ratio_matched"] = matched.late_ratio
        figures["peak_vds_matched_v"] = matched.peak_vds_v

        for vswr in VSWRS:
            points = []
            for termination in mismatch.terminations(vswr, single_tone.TONE_HZ):
                label = f"vswr{vswr}_phase{round(phase_deg(termination)):03d}"
                self.note(f"{label}: load {termination.load_ohm:.4g} Ohm,"
                          f" line {termination.delay_s * 1e12:.2f} ps")
                points.append(self.mismatched(label, input_dbm, termination))
            figures.update(mismatch.summarize(points, reference.output_dbm, f"vswr{vswr}"))

        figures["vds_rating_v"] = single_tone.VDS_RATING_V
        figures["transients"] = len(self.cpu_seconds)
        figures["seconds_per_transient"] = sum(self.cpu_seconds) / len(self.cpu_seconds)
        return figures


ROWS = [
    ("Delivered power against the matched point, least (dB)", "pout_change_min_db", "{:+.2f}"),
    ("Delivered power against the matched point, largest (dB)", "pout_change_max_db", "{:+.2f}"),
    ("PAE, least (%)", "pae_min_pct", "{:.1f}"),
    ("PAE, largest (%)", "pae_max_pct", "{:.1f}"),
    ("Peak drain-source voltage (V)", "peak_vds_max_v", "{:.2f}"),
    ("Peak drain-gate voltage (V)", "peak_vdg_max_v", "{:.2f}"),
    ("Differential drain ringing 3 to 5 ns after the ramp, against the driven swing", "ring_ratio_max",
     "{:.1e}"),
    ("The same, 4 to 5 ns after the ramp", "ring_late_ratio_max", "{:.1e}"),
    ("Delivered power, last 12 cycles of drive against the 12 before, largest change (dB)", "drift_max_db", "{:.3f}"),
]


def formatted(pattern, value):
    return "nan" if not math.isfinite(value) else pattern.format(value)


def corner_table(corner, figures):
    lines = [f"{corner}", "-" * len(corner), "",
             f"Drive {figures['pin_dbm']:.2f} dBm available, {figures['pout_matched_dbm']:.2f} dBm"
             f" and {figures['pae_matched_pct']:.1f}% PAE into the matched load. Into the matched"
             f" load the drains ring down to {formatted('{:.1e}', figures['ring_ratio_matched'])}"
             f" of their driven swing 3 to 5 ns after the ramp"
             f" ({formatted('{:.1e}', figures['ring_late_ratio_matched'])} 4 to 5 ns after),"
             f" and the peak drain-source voltage is"
             f" {figures['peak_vds_matched_v']:.2f} V.", ""]
    if figures["matched_reached"] != 1:
        lines += ["The search did not land within 0.02 dB of 14 dBm, so the closest trial's"
                  " input is used.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure, over eight phases"]
    lines += [f"     - VSWR {vswr}:1" for vswr in VSWRS]
    for title, name, pattern in ROWS:
        lines.append(f"   * - {title}")
        lines += [f"     - {formatted(pattern, figures[f'{name}_vswr{vswr}'])}" for vswr in VSWRS]
    return lines + [""]


def report(folder, output, commit):
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "spec" / "load_mismatch" / corner / "command.log"
        runs[corner] = read_figures(log)
        if "pin_dbm" not in runs[corner]:
            raise RecordError(f"{log}: no matched drive")
    transients = sum(figures["transients"] for figures in runs.values())
    cpu = sum(figures["transients"] * figures["seconds_per_transient"] for figures in runs.values())

    lines = [f".. Generated by benches/load_mismatch.py (make load_mismatch) from the runs in {folder},"
             f" commit {commit}.",
             "",
             "Load mismatch",
             "=============",
             "",
             "pa_top drives a lossless 50 Ohm line (an ngspice T element) that ends in a resistor of"
             " 50 Ohm times or divided by the VSWR. The line's delay, from 0 to 3/16 of a cycle at"
             " 2.44 GHz with each of the two resistors, turns the reflection coefficient at rf_out"
             " through eight phases 45 degrees apart. The line and the resistor are bench elements"
             " outside the macro.",
             "",
             "The drive is held at the available input power that gives 14 dBm into the matched"
             " 50 Ohm load at the corner, found by the same secant search as the large-signal bench"
             " (at most four transients). Each transient drives the tone for 25 ns, as the matched"
             " bench does, then ramps it down over one cycle, and the record is lengthened to"
             " 30 ns to follow the ringing. Power, PAE and the peak voltages are taken over the"
             " last 12 cycles before the ramp, and the peak voltages also over the 5 ns after it."
             " Delivered power is that in the load resistor, and PAE counts every supply. Ringing"
             " is half the peak-to-peak differential drain voltage from 3 to 5 ns after the ramp"
             " starts (and from 4 to 5 ns, to show its decay), divided by the same under drive."
             " The first reflection returns within 0.16 ns, long before the window.",
             "",
             f"The peak voltages are to be read against the {single_tone.VDS_RATING_V:g} V rating"
             " of the nfet_g5v0d10v5 device. A figure of nan could not be measured.",
             "",
             "The figures come from transients of pa_top with the extracted, finger-merged power"
             " stage (capacitance only) and the other leaf cells from their schematics, made by"
             " ``make load_mismatch``, which runs"
             " ``signoff sim benches/load_mismatch.toml load_mismatch --corner CORNER -j 1``"
             " at tt (2.5 V, 27 C), ss_hot (2.25 V, 125 C) and ff_hot (2.75 V, 125 C), with the"
             f" corner definitions of the locked limits. The three corners took {transients:.0f} transients and"
             f" {cpu / 60:.0f} min of CPU in all.",
             ""]
    for corner in CORNERS:
        lines += corner_table(corner, runs[corner])
    Path(output).write_text("\n".join(lines).rstrip("\n") + "\n")

    # The same figures for the datasheet, one row a corner and figure
    table = [f"# Generated by benches/load_mismatch.py (make load_mismatch) from the runs in {folder},"
             f" commit {commit}.", "corner,figure,value"]
    for corner in CORNERS:
        table += [f"{corner},{name},{value:.6g}" for name, value in sorted(runs[corner].items())]
    Path(output).with_suffix(".csv").write_text("\n".join(table) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--report", nargs=3, metavar=("FOLDER", "FILE", "COMMIT"))
    arguments = parser.parse_args()
    if arguments.report:
        try:
            report(*arguments.report)
        except (RecordError, KeyError) as error:
            sys.exit(f"load_mismatch: {error}")
        return

    run_bench(Bench)


if __name__ == "__main__":
    main()
