"""Both stability benches at the five corners, and the terms of mu at each minimum in doc/stability_minima.rst."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .records import RecordError, read_figures

ROOT = Path(__file__).resolve().parents[1]
WORK = Path("build") / "stability_minima"
DOCUMENT = Path("doc") / "stability_minima.rst"
COMMAND = "python -m pirouette_pa.stability_minima"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
TIMEOUT_S = 1800

MODES = {
    "dm": ("Differential mode (Sdd)", "mu_dm_min", "mu_dm_freq_ghz",
           ("sdd11_at_mu_dm", "sdd22_at_mu_dm", "sdd12_sdd21_at_mu_dm")),
    "cm": ("Common mode (Scc)", "mu_cm_min", "mu_cm_freq_ghz",
           ("scc11_at_mu_cm", "scc22_at_mu_cm", "scc12_scc21_at_mu_cm")),
}
FIGURES = [name for _, least, where, terms in MODES.values() for name in (least, where) + terms]


@dataclass
class Bench:
    name: str
    config: str
    title: str
    about: str
    extra: dict = field(default_factory=dict)


BENCHES = [
    Bench("stability", "signoff/pa.toml", "Amplifier core (stability in signoff/pa.toml)",
          "pa_core with ports at the driver gates (input pair) and at the power-stage drains "
          "(output pair). The power stage is its extracted netlist with the fingers merged into "
          "one device a side (build/extracted/pa_power_stage_merged.spice), as in every row of "
          "the amplifier.",
          # signoff runs the row of pa.toml at ss_cold with vdd at 2.75 V beside the corner itself
          {"ss_cold": ("ss_cold_vdd_2.75", "ss_cold at 2.75 V (row mu_differential_ss_cold_high_supply)")}),
    Bench("power_stage_stability", "signoff/pa_power_stage.toml",
          "Drawn power stage (power_stage_stability in signoff/pa_power_stage.toml)",
          "The drawn stage alone behind the interstage and its center-tap damping, with ports at "
          "the interstage primary (input pair) and at the drains (output pair). The stage is the "
          "drawn cell's own extraction, which signoff makes from its layout for this "
          "configuration, with every finger as drawn."),
]


@dataclass
class Run:
    bench: Bench
    corner: str
    out: Path
    figures: dict = field(default_factory=dict)
    extra_figures: dict = field(default_factory=dict)
    failure: str = ""

    @property
    def log(self):
        return self.out.with_name(self.out.name + ".log")

    @property
    def command(self):
        return ["signoff", "sim", self.bench.config, self.bench.name, "--corner", self.corner,
                "--samples", "0", "-j", "1", "--out", str(self.out)]


ROW_LINE = re.compile(r"^row (\S+), (\S+)(?: on the [^:]*)?: (.*)$")


def bench_figures(log):
    """Every figure of one post log, failing on a missing, nan or unprinted one."""
    found = read_figures(log)
    absent = [name for name in FIGURES if name not in found]
    if absent:
        raise RecordError(f"{log}: no figure {', '.join(absent)}")
    unfit = [name for name in FIGURES if not math.isfinite(found[name])]
    if unfit:
        raise RecordError(f"{log}: nan for {', '.join(unfit)}")
    return found


def judge(run, returncode, output):
    """Empty when the run gave every figure, or the reason it failed.

    A row that the bench misses is a result, not a failure, so a non-zero
    exit passes when every row printed was met or missed.
    """
    verdicts = [match.group(2) for match in map(ROW_LINE.match, output.splitlines()) if match]
    if returncode != 0 and (not verdicts or "missed" not in verdicts
                            or any(word not in ("met", "missed") for word in verdicts)):
        return f"signoff exited {returncode}, see {run.log}"
    folder = ROOT / run.out / "spec" / run.bench.name
    try:
        run.figures = bench_figures(folder / run.corner / "post.log")
        if run.corner in run.bench.extra:
            condition, _ = run.bench.extra[run.corner]
            run.extra_figures = bench_figures(folder / condition / "post.log")
    except RecordError as error:
        return str(error)
    return ""


def simulate(run):
    out = ROOT / run.out
    if out.exists():
        shutil.rmtree(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(run.command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.SubprocessError) as error:
        run.failure = str(error)
        return run
    (ROOT / run.log).write_text(done.stdout + done.stderr)
    run.failure = judge(run, done.returncode, done.stdout + done.stderr)
    return run


def commit_text():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"git cannot name the commit: {error}") from None
    return commit + (" with local changes" if changes else "")


def corner_text(corners, name):
    corner = corners[name]
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"passives {corner['res']}")
    return ", ".join(parts)


def read_corners(config):
    included = tomllib.loads((ROOT / config).read_text())["include"]
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / included).read_text())["corner"]}


def table(runs, mode, corners):
    _, least, where, terms = MODES[mode]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Least mu", "     - At (GHz)", "     - \\|S11\\|", "     - \\|S22\\|",
             "     - \\|S12 S21\\|"]
    rows = []
    for run in runs:
        rows.append((f"{run.corner} ({corner_text(corners, run.corner)})", run.figures))
        if run.extra_figures:
            rows.append((run.bench.extra[run.corner][1], run.extra_figures))
    for label, figures in rows:
        cells = [label, f"{figures[least]:.4f}", f"{figures[where]:.3f}"]
        cells += [f"{figures[name]:.3g}" for name in terms]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def report(runs, commit):
    lines = [f".. Generated by pirouette_pa/stability_minima.py (make stability_minima) at commit {commit}"
             f" from the runs in {WORK}.",
             "",
             "Stability at each mu minimum",
             "============================",
             "",
             "mu of a two-port is (1 - \\|S11\\|^2) / (\\|S22 - Delta S11*\\| + \\|S12 S21\\|), so where it "
             "is least its terms show what holds it down. A large \\|S11\\| leaves little in the "
             "numerator, a large \\|S22\\| is an output close to reflecting all it receives, and a large "
             "\\|S12 S21\\| is a loop through the stage that damping or neutralization must break. The "
             "tables give, at each corner, the least mu from 10 MHz to 20 GHz, the frequency where it "
             "falls and the three magnitudes there, for the differential two-port (Sdd) and the "
             "common-mode one (Scc). Port 1 of each two-port is the input pair and port 2 the output "
             "pair, each side a single-ended 50 Ohm port.",
             "",
             "Every figure comes from a small-signal S-parameter run with the power stage extracted "
             "from its layout (capacitance only) and the other cells from their schematics, nominal, "
             "without mismatch samples. Each bench was run at each corner as",
             "",
             "::",
             "",
             "   signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1",
             "",
             f"with the commands gathered by ``make stability_minima`` ({COMMAND}) at commit {commit}.",
             ""]
    for bench in BENCHES:
        corners = read_corners(bench.config)
        lines += [bench.title, "-" * len(bench.title), "", bench.about, ""]
        for mode in MODES:
            heading = MODES[mode][0]
            lines += [heading, "~" * len(heading), ""]
            lines += table([run for run in runs if run.bench is bench], mode, corners)
            lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    arguments = parser.parse_args()

    runs = [Run(bench, corner, WORK / bench.name / corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(simulate, runs))
    failed = [run for run in runs if run.failure]
    for run in runs:
        print(f"{run.bench.name} {run.corner}: {run.failure or 'ok'}")
    if failed:
        sys.exit(f"stability_minima: {len(failed)} of {len(runs)} runs failed, {DOCUMENT} left as it was")

    try:
        text = report(runs, commit_text())
    except (RuntimeError, KeyError, OSError) as error:
        sys.exit(f"stability_minima: {error}")
    (ROOT / DOCUMENT).write_text(text)
    print(f"wrote {DOCUMENT}")


if __name__ == "__main__":
    main()
