"""Run every bench at the crossings and the typical variants, and write doc/crossings.rst."""

import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
WORK = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.rst"
WORKERS = 3
TIMEOUT_S = 3600

CORNER_BENCHES = ["stability", "large_signal", "ringing", "quiescent", "power_down", "wake",
                  "bias_ready_threshold"]
NOMINAL_BENCHES = {"wake", "bias_ready_threshold"}
VARIANT_BENCHES = ["stability", "large_signal"]
NEUTRALIZATION_FACTORS = [0.7, 0.85, 1.15, 1.3]
LEAD_FACTORS = [0.5, 2.0]
SUPPLY_LEAD_H = 1e-9
GROUND_LEAD_H = 0.1e-9
AS_DRAWN = "tt_as_drawn"

# Columns of each bench family, in the order of the tables
FAMILIES = [
    ("Stability", "stability",
     ["mu_dm_min", "mu_dm_freq_ghz", "mu_cm_min", "mu_cm_freq_ghz"]),
    ("Large signal", "large_signal",
     ["pout_high_dbm", "gain_low_db", "gain_high_db", "compression_db", "pae_high_pct",
      "lowest_drain_v", "lowest_driver_drain_v"]),
    ("Ringing", "ringing",
     ["interstage_diff_decay", "interstage_common_decay", "output_diff_decay", "output_common_decay"]),
    ("Quiescent current", "quiescent",
     ["idd_ma", "idd_power_ma", "idd_driver_ma", "idd_control_ma"]),
    ("Power-down current", "power_down", ["idd_ua", "iref_ua"]),
    ("Wake-up", "wake", ["wake_ns", "bias_ready_ns", "gate_band_ns", "ready_falls"]),
    ("Bias-ready threshold", "bias_ready_threshold",
     ["trip_rising_v", "trip_falling_v", "hysteresis_mv"]),
]


@dataclass
class Run:
    label: str
    bench: str
    tree: Path
    corner: str
    out: Path
    figures: dict = field(default_factory=dict)
    verdicts: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0

    @property
    def log(self):
        return self.out.with_name(self.out.name + ".log")


@dataclass
class Variant:
    name: str
    description: str
    edit: object
    benches: list = field(default_factory=lambda: list(VARIANT_BENCHES))
    runs: list = field(default_factory=list)
    failure: str = ""
    detail: str = ""


# Limits, rows and crossings from the configuration

def read_config():
    return tomllib.loads((ROOT / CONFIG).read_text())


def passives_text(corner):
    if corner["res"] == corner["cap"]:
        return f"res and cap {corner['res']}"
    return f"res {corner['res']}, cap {corner['cap']}"


def read_crossings(config):
    """Every corner but the typical one, with its conditions in words."""
    crossings = {}
    for corner in config["corner"]:
        if corner["name"] == "tt":
            continue
        crossings[corner["name"]] = (f"{corner['process']}, {passives_text(corner)}, "
                                     f"{corner['vdd']:g} V, {corner['temp']:g} C, "
                                     f"vdd_logic {corner['params']['vdd_logic']:g} V")
    return crossings


def read_rows(config):
    rows = {}
    for spec in config["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        rows[(bench, figure)] = spec
    return rows


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts)


# Tree copies for the typical variants

def tracked_files(tree):
    listing = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                             cwd=tree, capture_output=True, check=True)
    return listing.stdout


def copy_tree(destination):
    if destination.exists():
        shutil.rmtree(destination)
    destination.mkdir(parents=True)
    subprocess.run(["rsync", "-a", "--from0", "--files-from=-", f"{ROOT}/", f"{destination}/"],
                   input=tracked_files(ROOT), check=True)

    # The copy shares this tree's venv rather than installing its own
    (destination / "build").mkdir(exist_ok=True)
    (destination / "build" / "venv").symlink_to(ROOT / "build" / "venv")


def replace_counted(path, pattern, replacement, count):
    text = path.read_text()
    new_text, found = re.subn(pattern, replacement, text)
    if found != count:
        raise RuntimeError(f"{path.name}: expected {count} matches of {pattern!r}, found {found}")
    path.write_text(new_text)


def neutralization_edit(factor):
    def edit(tree):
        script = tree / "layout" / "pa_power_stage.tcl"
        drawn = re.search(r"^set neutralization_side (\S+)$", script.read_text(), re.M)
        if not drawn:
            raise RuntimeError("pa_power_stage.tcl sets no neutralization_side")
        side = float(drawn.group(1))
        scaled = round(side * math.sqrt(factor), 2)
        replace_counted(script, r"(?m)^set neutralization_side \S+$",
                        f"set neutralization_side {scaled:g}", 1)
        drawn_size = re.escape(f"W={side:g} L={side:g}")
        replace_counted(tree / "xschem" / "pa_power_stage.sch", rf"(name=C[12] ){drawn_size}",
                        rf"\g<1>W={scaled:g} L={scaled:g}", 2)
        return f"C1 and C2 {scaled:g} x {scaled:g} um, {side:g} x {side:g} um as drawn"
    return edit


def spice_number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text.lower())
    if not match:
        raise RuntimeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def henry_text(henry):
    return f"{henry * 1e9:.6g}n"


def scale_inductors(path, factor):
    lines = path.read_text().splitlines()
    scaled = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0].lower() == "l":
            words[3] = henry_text(spice_number(words[3]) * factor)
            lines[index] = " ".join(words)
            scaled.append(f"{words[0]} {words[3]}")
    if not scaled:
        raise RuntimeError(f"{path.name} has no inductor")
    path.write_text("\n".join(lines) + "\n")
    return scaled


def lead_edit(factor):
    def edit(tree):
        scaled = []
        for name in ("pa_core.spice", "pa_top.spice"):
            scaled += scale_inductors(tree / "spice" / name, factor)
        return ", ".join(scaled)
    return edit


# The supply leads of the two transformer taps, set to one value
SUPPLY_LEADS = [("pa_core.spice", "lfeed"), ("pa_top.spice", "lsupply")]


def supply_lead_edit(henry):
    def edit(tree):
        changed = []
        for name, inductor in SUPPLY_LEADS:
            path = tree / "spice" / name
            drawn = re.findall(rf"(?m)^{inductor} \S+ \S+ (\S+)$", path.read_text())
            if len(drawn) != 1:
                raise RuntimeError(f"{name}: expected one {inductor}, found {len(drawn)}")
            replace_counted(path, rf"(?m)^({inductor} \S+ \S+) \S+$", rf"\g<1> {henry_text(henry)}", 1)
            changed.append(f"{inductor} {henry_text(henry)} ({drawn[0]} as drawn)")
        return ", ".join(changed)
    return edit


def ground_lead_edit(henry):
    def edit(tree):
        path = tree / "pirouette_pa" / "tone_bench.py"
        replace_counted(path, r"(?m)^    ground_lead_h = 0\.0$", f"    ground_lead_h = {henry:g}", 1)
        replace_counted(tree / "benches" / "ringing.sp", r"(?m)^(xdut rf_in rf_out vdd) 0 (.* pa_top)$",
                        rf"\g<1> vss_macro \g<2>\nlground vss_macro 0 {henry:g}", 1)
        return (f"ToneBench.ground_lead_h {henry:g} H in pirouette_pa/tone_bench.py (0 as drawn), "
                f"and lground {henry:g} H under the macro's vss in benches/ringing.sp")
    return edit


def factor_name(factor):
    return f"{factor:g}".replace(".", "p")


def variants():
    listed = []
    for factor in NEUTRALIZATION_FACTORS:
        listed.append(Variant(f"cn_{factor_name(factor)}", f"Cn x{factor:g}", neutralization_edit(factor)))
    for factor in LEAD_FACTORS:
        listed.append(Variant(f"leads_{factor_name(factor)}", f"leads x{factor:g}", lead_edit(factor)))
    listed.append(Variant(f"supply_leads_{factor_name(SUPPLY_LEAD_H * 1e9)}n",
                          f"supply leads {SUPPLY_LEAD_H * 1e9:g} nH", supply_lead_edit(SUPPLY_LEAD_H),
                          benches=["stability", "large_signal", "ringing"]))
    listed.append(Variant(f"ground_lead_{factor_name(GROUND_LEAD_H * 1e9)}n",
                          f"shared ground {GROUND_LEAD_H * 1e9:g} nH", ground_lead_edit(GROUND_LEAD_H),
                          benches=["large_signal", "ringing"]))
    return listed


def drawn_benches(variant_list):
    """Every bench that some variant runs, so that each has its as-drawn reference."""
    benches = []
    for variant in variant_list:
        benches += [bench for bench in variant.benches if bench not in benches]
    return benches


def build_variant(variant):
    tree = WORK / variant.name
    log = WORK / f"{variant.name}.build.log"
    try:
        copy_tree(tree)
        variant.detail = variant.edit(tree)
        with open(log, "w") as output:
            build = subprocess.run(["make", "build"], cwd=tree, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment(tree), timeout=TIMEOUT_S)
        if build.returncode != 0:
            raise RuntimeError(f"make build exited {build.returncode}, see {log.relative_to(ROOT)}")
    except (OSError, RuntimeError, subprocess.SubprocessError) as error:
        variant.failure = str(error)
        return False
    return True


# Simulations

def environment(tree):
    env = dict(os.environ)
    env["PATH"] = f"{tree / 'build' / 'venv' / 'bin'}{os.pathsep}{env['PATH']}"
    return env


FIGURE_LINE = re.compile(r"^(\S+) (\S+): (.*)$")
ROW_LINE = re.compile(r"^row (\S+), (\S+) on the [^:]*: (.*)$")


def parse_output(run, text):
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == run.bench and match.group(2) == run.corner:
            for pair in match.group(3).split(", "):
                name, _, value = pair.partition("=")
                run.figures[name.strip()] = value.strip()
        match = ROW_LINE.match(line)
        if match:
            run.verdicts[match.group(1)] = (match.group(2), match.group(3))

    values = run.out / "spec" / "values.csv"
    if values.exists():
        with open(values, newline="") as table:
            for record in csv.DictReader(table):
                run.values[record["row"]] = record["value"]


def judge_run(run, returncode, rows, columns):
    if not run.figures:
        return f"signoff exited {returncode} and printed no figures"
    nan = sorted(name for name, value in run.figures.items() if value.lower() == "nan")
    if nan:
        return "nan printed for " + ", ".join(nan)
    absent = [name for name in columns if name not in run.figures]
    if absent:
        return "no figure " + ", ".join(absent)
    for (bench, _), spec in rows.items():
        if bench != run.bench:
            continue
        verdict = run.verdicts.get(spec["name"])
        if verdict is None:
            return f"no verdict for the row {spec['name']}"
        if verdict[0] not in ("met", "missed"):
            return f"row {spec['name']} {verdict[0]}: {verdict[1]}"
    missed = [name for name, (word, _) in run.verdicts.items() if word == "missed"]
    if returncode != 0 and not missed:
        return f"signoff exited {returncode} with no row missed"
    return ""


def simulate(run, rows, columns):
    if run.out.exists():
        shutil.rmtree(run.out)
    run.out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1",
               "--out", str(run.out)]
    if run.bench in NOMINAL_BENCHES:
        command += ["--samples", "0"]

    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=run.tree, env=environment(run.tree), capture_output=True,
                                text=True, timeout=TIMEOUT_S)
        output, returncode = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired as error:
        output, returncode = f"{error}\n", None
    run.seconds = time.monotonic() - start
    run.log.write_text(" ".join(command) + "\n" + output)

    if returncode is None:
        run.failure = f"timed out after {TIMEOUT_S} s"
        return run
    parse_output(run, output)
    run.failure = judge_run(run, returncode, rows, columns)
    last_lines = [line for line in output.splitlines() if line.strip()]
    if run.failure and not run.figures and last_lines:
        run.failure += f" ({last_lines[-1][:200]})"
    return run


def variant_task(variant, rows, columns):
    if not build_variant(variant):
        for run in variant.runs:
            run.failure = f"the variant did not build ({variant.failure})"
        return variant
    for run in variant.runs:
        simulate(run, rows, columns[run.bench])
    return variant


# Document

def number_text(text):
    try:
        value = float(text)
    except ValueError:
        return text
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    size = abs(value)
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.3f}"
    return f"{value:.4g}"


def cell_text(run, column, rows):
    if run.failure:
        return "failed"
    spec = rows.get((run.bench, column))
    if spec is None:
        return number_text(run.figures[column])
    value = run.values.get(spec["name"], run.figures[column])
    return f"{number_text(value)} {run.verdicts[spec['name']][0]}"


def simple_table(header, body):
    widths = [max(len(row[index]) for row in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def family_section(title, bench, columns, runs, rows):
    lines = heading(title, "-")
    header = ["Crossing or variant"]
    for column in columns:
        spec = rows.get((bench, column))
        header.append(f"{column} ({limit_text(spec)})" if spec else column)
    body = [[run.label] + [cell_text(run, column, rows) for column in columns] for run in runs]
    lines += simple_table(header, body)
    failed = [run for run in runs if run.failure]
    if failed:
        lines.append("")
        for run in failed:
            lines.append(f"- {run.label} failed: {run.failure} (log {run.log.relative_to(ROOT)}).")
    lines.append("")
    return lines


def git_text(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()


def write_document(corner_runs, variant_list, drawn_runs, rows, crossings, seconds):
    commit = git_text("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if git_text("status", "--porcelain", "--untracked-files=no") else ""
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    lines = heading("Crossings", "=")
    lines += [
        f"Generated by crossings/run.py from commit {commit}{dirty} on {today}. Edit the script, "
        "not this file.",
        "",
        "The crossings are the combinations that the specification's supply, temperature and process "
        "ranges allow beyond the five locked corners. Each block's shortest bench runs once at each of "
        "them, outside CI, through crossings/crossings.toml, which simulates the same netlists as "
        "signoff/pa.toml with the extracted and finger-merged power stage. A figure with a limit is "
        "followed by the word that signoff printed for it against the limit of the locked row. The "
        "ringing has no locked row, and its four figures are judged against the rows of the project's "
        "own in signoff/pa.toml, at most 0.01 of the first peak 7 ns after the kick. Wake "
        "and the comparator threshold run with nominal devices (no mismatch samples). The specification "
        "states the quiescent current at the typical corner only, so its value at a crossing is "
        "reported and binds no locked row.",
        "",
    ]
    lines += simple_table(["Crossing", "Conditions"], [[name, text] for name, text in crossings.items()])
    lines += [
        "",
        "At the typical corner the tree itself is varied, since these variants change netlists and "
        "benches. Each variant is a copy of the tracked files under build/crossings/ that is edited, "
        "built with ``make build`` and simulated there. The neutralization capacitors are redrawn with "
        "their side scaled by the square root of the factor, in layout/pa_power_stage.tcl "
        "(neutralization_side) and in the two MIM instances of xschem/pa_power_stage.sch, so the "
        "extraction and its wiring capacitance follow. The area then scales exactly by the factor, "
        "and the kit's perimeter term keeps the capacitance within 0.5% of it. The lead variants "
        "scale every inductor of spice/pa_core.spice and the supply lead of the output tap in "
        "spice/pa_top.spice (lsupply) by one factor. The supply-lead variant sets the leads that "
        "feed both taps from vdd (lfeed to the interstage primary, lsupply to the output balun) "
        "to one value and leaves the others as drawn. The stability bench takes pa_core alone between "
        "its four ports, with chokes to the drains, so lsupply and the output tap's decoupling are not "
        "in it. The ringing bench kicks pa_top with both leads in place. The shared-ground variant "
        "puts an inductor "
        "between the macro's vss and the ground that the supplies and the RF source and load "
        "return to, in the tone benches and in the ringing bench, so its drain voltages are read "
        "against that outer ground. Its ringing figures stand in for a stability check with the "
        "shared ground, which the four-port stability bench cannot make. tt_as_drawn is the unchanged tree at the typical corner, run with every bench that "
        "a variant runs.",
        "",
    ]
    variant_rows = [[AS_DRAWN, "unchanged", ", ".join(drawn_benches(variant_list))]]
    for variant in variant_list:
        change = variant.detail or f"not built ({variant.failure})"
        variant_rows.append([variant.name, f"{variant.description}: {change}", ", ".join(variant.benches)])
    lines += simple_table(["Variant", "Change", "Benches"], variant_rows)
    lines.append("")

    variant_runs = [run for variant in variant_list for run in variant.runs]
    for title, bench, columns in FAMILIES:
        runs = [run for run in corner_runs + drawn_runs + variant_runs if run.bench == bench]
        lines += family_section(title, bench, columns, runs, rows)

    failures = sum(1 for run in corner_runs + drawn_runs + variant_runs if run.failure)
    total = len(corner_runs) + len(drawn_runs) + len(variant_runs)
    lines += heading("Run", "-")
    lines.append(f"{total} simulations, {failures} failed, in {seconds / 60:.1f} minutes of wall time "
                 f"with at most {WORKERS} at a time.")
    DOCUMENT.write_text("\n".join(lines) + "\n")


def main():
    start = time.monotonic()
    config = read_config()
    rows = read_rows(config)
    crossings = read_crossings(config)
    columns = {bench: names for _, bench, names in FAMILIES}
    WORK.mkdir(parents=True, exist_ok=True)

    corner_runs = [Run(crossing, bench, ROOT, crossing, WORK / "runs" / f"{crossing}.{bench}")
                   for bench in CORNER_BENCHES for crossing in crossings]
    variant_list = variants()
    drawn_runs = [Run(AS_DRAWN, bench, ROOT, "tt", WORK / "runs" / f"{AS_DRAWN}.{bench}")
                  for bench in drawn_benches(variant_list)]
    for variant in variant_list:
        tree = WORK / variant.name
        variant.runs = [Run(variant.name, bench, tree, "tt", tree / "build" / "crossings" / bench)
                        for bench in variant.benches]

    # Variants first, since each builds before it simulates
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(variant_task, variant, rows, columns) for variant in variant_list]
        jobs += [pool.submit(simulate, run, rows, columns[run.bench]) for run in drawn_runs + corner_runs]
        for job in jobs:
            job.result()

    seconds = time.monotonic() - start
    write_document(corner_runs, variant_list, drawn_runs, rows, crossings, seconds)

    every_run = corner_runs + drawn_runs + [run for variant in variant_list for run in variant.runs]
    for run in every_run:
        state = f"failed: {run.failure}" if run.failure else "ran"
        print(f"{run.label} {run.bench}: {state} ({run.seconds:.0f} s)")
    print(f"wrote {DOCUMENT.relative_to(ROOT)} in {seconds / 60:.1f} minutes")
    return 1 if any(run.failure for run in every_run) else 0


if __name__ == "__main__":
    sys.exit(main())
