"""Datasheet of pa_top from the sign-off run of make test: doc/datasheet.rst and its plots."""

import argparse
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from . import plots
from .model import CHOSEN_FORM, fit_model, read_points
from . import records
from .records import RecordError, read_sparameters, read_transient
from .single_tone import VDS_RATING_V
from .stability import HIGH_HZ, LOW_HZ, mixed_mode, mu

CONFIGURATIONS = ("pa", "pa_power_stage", "pa_flat")
MAIN = "pa"
TYPICAL = "tt"
COMMAND = "python -m pirouette_pa.datasheet"
LAYOUT_PICTURE = "doc/pa_power_stage_layout.png"
LOAD_MISMATCH = "doc/load_mismatch.csv"
LOAD_MISMATCH_HEADER = ["corner", "figure", "value"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WAKE_VECTORS = ["v(enable)", "v(en_bias)", "v(en_driver)", "v(en_power)", "v(bias_ready)",
                "vbias", "gate"]

# Bench facts that no configuration holds
SUPPLY_LEAD_NH = 0.5
SUPPLY_LEAD_OHM = 0.1
CROSSING_LEAD_NH = 1.0

# Spurious limits that the harmonics are read against: EN 300 328 (2.4 GHz
# wideband transmission systems), transmitter unwanted emissions in the spurious
# domain from 1 to 12.75 GHz, and 47 CFR 15.209 above 960 MHz (500 uV/m at 3 m,
# about -41.2 dBm EIRP), which binds at 4.88 and 7.32 GHz because both lie in
# restricted bands of 47 CFR 15.205
SPURIOUS_LIMITS_DBM = [("EN 300 328, spurious domain, 1 to 12.75 GHz", -30.0),
                       ("47 CFR 15.209 in the restricted bands of 15.205, EIRP", -41.2)]
IREF_UA = 20
VTHRESHOLD_V = 0.45
CLOCK_MHZ = 32
CARRIER_GHZ = 2.44

# The model drawn in the power sweep is refitted from fit_points.csv, so it
# must give the bench's own gain at the check point
REFIT_TOLERANCE_DB = 0.02

MARKS = {
    "bias_ready_threshold": "schematic",
    "model": "model",
    "sequencer": "RTL",
    "sequencer_flow": "routed",
}
DEFAULT_MARK = "extracted"

# Order of the characteristics table, by bench
BENCH_ORDER = ["large_signal", "input_match", "stability", "power_stage_stability", "ringing", "quiescent",
               "power_down", "wake", "wake_reenable", "wake_iref_off", "bias_ready_threshold",
               "model", "sequencer", "sequencer_flow"]

AT_UNITS = {"vdd": "V", "vdd_logic": "V", "temp": "C"}


class DatasheetError(Exception):
    """A run, record or configuration that the datasheet cannot be written from."""


# Numbers

def number(value):
    """A figure with about four significant digits, integers as integers."""
    if value is None or not math.isfinite(value):
        return "nan"
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude < 1e-3 or magnitude >= 1e6:
        return f"{value:.3g}"
    if magnitude >= 1000:
        return f"{value:.1f}"
    decimals = max(0, 3 - math.floor(math.log10(magnitude)))
    return f"{value:.{decimals}f}"


def limit_number(value):
    return f"{value:g}"


# Where a value was taken

@dataclass(frozen=True)
class Where:
    corner: str
    sample: int = None
    at: tuple = ()

    @classmethod
    def parse(cls, text):
        words = text.split()
        if not words or not re.fullmatch(r"[A-Za-z0-9_]+", words[0]):
            raise ValueError(f"where {text!r} names no corner")
        corner, sample, at = words[0], None, []
        rest = words[1:]
        while rest:
            word = rest.pop(0)
            if word == "sample" and rest and rest[0].isdigit():
                sample = int(rest.pop(0))
            elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*=\S+", word):
                at.append(tuple(word.split("=", 1)))
            else:
                raise ValueError(f"where {text!r}: {word!r} is neither a sample nor a setting")
        return cls(corner, sample, tuple(at))

    @property
    def folder(self):
        """Name of the bench folder of this run, as signoff writes it."""
        name = self.corner
        if self.sample is not None:
            name += f"_sample_{self.sample}"
        for key, value in self.at:
            name += f"_{key}_{value}"
        return name

    def label(self):
        parts = [self.corner]
        if self.sample is not None:
            parts.append(f"sample {self.sample}")
        for key, value in self.at:
            unit = AT_UNITS.get(key, "")
            parts.append(f"{key} {value} {unit}".strip())
        return ", ".join(parts)


# Configurations

@dataclass
class Row:
    configuration: str
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: list = None
    samples: int = 0
    at: dict = field(default_factory=dict)
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def mark(self):
        return MARKS.get(self.bench, DEFAULT_MARK)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{limit_number(self.minimum)} to {limit_number(self.maximum)}"
        elif self.minimum is not None:
            text = f"at least {limit_number(self.minimum)}"
        elif self.maximum is not None:
            text = f"at most {limit_number(self.maximum)}"
        else:
            text = "none"
        return text + (" (stretch)" if self.stretch else "")

    def holds(self, value):
        if self.minimum is not None and not value >= self.minimum:
            return False
        if self.maximum is not None and not value <= self.maximum:
            return False
        return True

    def margin(self, value):
        """Distance inside the limit, negative outside it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins) if margins else math.nan


@dataclass
class Configuration:
    name: str
    path: Path
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner["name"] == name:
                return corner
        raise DatasheetError(f"{self.path}: no corner named {name}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.path}: no row named {name}")


def _read_toml(path):
    try:
        with open(path, "rb") as source:
            return tomllib.load(source)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_configuration(path, root):
    """Corners and rows of a configuration, included files first."""
    path = Path(path)
    tables = []

    def collect(current, chain):
        table = _read_toml(current)
        includes = table.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            target = Path(root) / include
            if target in chain:
                raise DatasheetError(f"{current}: includes {include} in a loop")
            collect(target, chain + [target])
        tables.append(table)

    collect(path, [path])
    name = tables[-1].get("name", path.stem)
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            try:
                rows.append(Row(configuration=name, name=spec["name"], figure=spec["figure"],
                                about=spec.get("about", ""), unit=spec.get("unit", ""),
                                minimum=spec.get("min"), maximum=spec.get("max"),
                                corners=spec.get("corners"), samples=spec.get("samples", 0),
                                at=spec.get("at", {}), stretch=spec.get("stretch", False)))
            except KeyError as error:
                raise DatasheetError(f"{path}: a [[spec]] row without {error}") from None
    return Configuration(name, path, corners, rows)


# Records of the run

@dataclass
class Value:
    row: str
    where: Where
    value: float
    unit: str
    netlist: str


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the sign-off run did not finish "
                             "(make test writes it)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {lines[0] if lines else ''!r}, "
                             f"expected {','.join(VALUES_HEADER)}")
    values = []
    for number_, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number_}: {len(fields)} fields, expected 5")
        try:
            value = float(fields[2])
            where = Where.parse(fields[1])
        except ValueError as error:
            raise DatasheetError(f"{path}, line {number_}: {error}") from None
        values.append(Value(fields[0], where, value, fields[3], fields[4]))
    return values


def read_figures(path):
    """The "name = value" lines of a bench log, the last of each name."""
    try:
        return records.read_figures(path)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def figure(figures, name, path):
    try:
        return records.figure(figures, name, path)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def read_load_mismatch(path):
    """Corner and figure to value, and the generator's first line, of doc/load_mismatch.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (make load_mismatch writes it)")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3 or not lines[0].startswith("# Generated by"):
        raise DatasheetError(f"{path}: no generator line and figures")
    if lines[1].split(",") != LOAD_MISMATCH_HEADER:
        raise DatasheetError(f"{path}: header {lines[1]!r}, expected {','.join(LOAD_MISMATCH_HEADER)}")
    figures = {}
    for number_, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != 3:
            raise DatasheetError(f"{path}, line {number_}: {len(fields)} fields, expected 3")
        try:
            figures[(fields[0], fields[1])] = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number_}: {fields[2]!r} is not a number") from None
    return lines[0].lstrip("# "), figures


def read_spectrum(path):
    """Frequency, source and output densities of backoff_spectrum.csv."""
    try:
        return records.read_spectrum(path)
    except RecordError as error:
        raise DatasheetError(str(error)) from None


def read_pending(path):
    """Rows of signoff/pending as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    rows = []
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        rows.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return rows


# Summaries of rows

@dataclass
class Summary:
    row: Row
    values: list
    unmeasured: list
    missing: list
    typical: float = None
    typical_count: int = 0
    least: Value = None
    greatest: Value = None
    worst: Value = None

    @property
    def measured(self):
        return bool(self.values)

    @property
    def met(self):
        return (self.measured and not self.unmeasured and not self.missing
                and all(self.row.holds(value.value) for value in self.values))

    def status(self):
        if not self.measured:
            return "not measured"
        if any(not self.row.holds(value.value) for value in self.values):
            return "missed"
        if self.unmeasured or self.missing:
            return "not measured everywhere"
        return "met"

    def worst_text(self):
        if not self.measured:
            return "not measured"
        worst = self.worst or self.greatest
        unit = f" {self.row.unit}" if self.row.unit else ""
        return f"{number(worst.value)}{unit} at {worst.where.label()}"


def summarize(row, values, corner_names):
    mine = [value for value in values if value.row == row.name]
    finite = [value for value in mine if math.isfinite(value.value)]
    unmeasured = [value.where.label() for value in mine if not math.isfinite(value.value)]
    expected = row.corners if row.corners else corner_names
    seen = [value.where.corner for value in mine]
    missing = []
    for corner in expected:
        count = seen.count(corner)
        if count == 0:
            missing.append(corner)
        elif row.samples and count < row.samples:
            missing.append(f"{corner} ({count} of {row.samples} samples)")
    summary = Summary(row, finite, unmeasured, missing)
    if not finite:
        return summary

    summary.least = min(finite, key=lambda value: value.value)
    summary.greatest = max(finite, key=lambda value: value.value)
    typical = [value.value for value in finite if value.where.corner == TYPICAL]
    if typical:
        summary.typical = float(np.mean(typical))
        summary.typical_count = len(typical)
    if row.minimum is not None or row.maximum is not None:
        summary.worst = min(finite, key=lambda value: row.margin(value.value))
    return summary


def conditions_text(summary, corner_names):
    row = summary.row
    corners = row.corners if row.corners else corner_names
    if list(corners) == list(corner_names):
        text = "every corner"
    else:
        text = ", ".join(corners)
    for key, value in row.at.items():
        unit = AT_UNITS.get(key, "")
        text += f", {key} {value} {unit}".rstrip()
    if row.samples:
        text += f", {row.samples} mismatch samples each ({len(summary.values)} in all"
        if summary.worst is not None:
            text += f", worst {summary.worst.where.label()}"
        text += ")"
    if summary.missing and summary.measured:
        text += f", no value at {', '.join(summary.missing)}"
    if summary.unmeasured:
        text += f", nan at {', '.join(summary.unmeasured)}"
    return text


def value_cells(summary):
    """Minimum, typical and maximum cells."""
    if not summary.measured:
        return "", "not measured", ""

    def named(value):
        return f"{number(value.value)} ({value.where.label()})"

    typical = ""
    if summary.typical is not None:
        typical = number(summary.typical)
        if summary.typical_count > 1:
            typical += f" (mean of {summary.typical_count})"
    if len(summary.values) == 1:
        only = summary.values[0]
        if only.where.corner == TYPICAL and not only.where.at:
            return "", typical, ""
        row = summary.row
        low = named(only) if row.minimum is not None or row.maximum is None else ""
        high = named(only) if row.maximum is not None else ""
        return low, typical, high
    return named(summary.least), typical, named(summary.greatest)


# reStructuredText

def escape(text):
    text = re.sub(r"([*`|\\])", r"\\\1", str(text))
    return re.sub(r"(\w)_(?!\w)", r"\1\\_", text)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise ValueError(f"table row {row} has {len(row)} cells, header {len(header)}")
        for column, cell in enumerate(row):
            lead = "   * -" if column == 0 else "     -"
            text = escape(cell)
            lines.append(f"{lead} {text}" if text else lead)
    return lines + [""]


def heading(text, underline="-"):
    return [text, underline * len(text), ""]


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def figure_block(image, caption, alt):
    return [f".. figure:: {image}", f"   :alt: {alt}", "", f"   {caption}", ""]


# The run

@dataclass
class Run:
    root: Path
    folder: Path
    configurations: dict
    reports: dict
    values: dict
    pending: list

    @property
    def spec(self):
        return self.folder / MAIN / "spec"

    def summaries(self, name):
        configuration = self.configurations[name]
        corner_names = [corner["name"] for corner in configuration.corners]
        return [summarize(row, self.values[name], corner_names) for row in configuration.rows]

    def stamp(self):
        seconds = (self.folder / MAIN / "report.json").stat().st_mtime
        return datetime.fromtimestamp(seconds, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def load_run(folder, root="."):
    folder, root = Path(folder), Path(root)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no sign-off run here (make test runs "
                             "signoff run on every configuration in signoff/)")
    configurations, reports, values = {}, {}, {}
    for name in CONFIGURATIONS:
        configurations[name] = load_configuration(root / "signoff" / f"{name}.toml", root)
        report = folder / name / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no such report, so signoff run "
                                 f"signoff/{name}.toml has not finished")
        try:
            reports[name] = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{report}: {error}") from None
        if "verdict" not in reports[name]:
            raise DatasheetError(f"{report}: no verdict")
        values[name] = read_values(folder / name / "spec" / "values.csv")
    pending = read_pending(root / "signoff" / "pending")
    return Run(root, folder, configurations, reports, values, pending)


def commit_text(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit of {root}: {error}") from None
    return commit + (" with local changes" if changes else "")


def changed_inputs(run, name):
    """Source files that the run recorded and that differ from the working tree now."""
    changed = []
    for recorded, digest in run.reports[name].get("inputs", {}).items():
        path = os.path.normpath(recorded)
        if path.startswith("build" + os.sep):
            continue
        target = run.root / path
        if not target.is_file():
            changed.append(f"{path} (missing)")
        elif hashlib.sha256(target.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return sorted(set(changed))


# Plot inputs

@dataclass
class ModelCorner:
    corner: str
    folder: Path
    figures: dict
    points: object
    fitted: object
    check: np.ndarray
    model: object
    text: str


def load_model(folder, corner):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    log = folder / "command.log"
    figures = read_figures(log)
    try:
        fitted = read_points(folder / "fit_points.csv")
        points = read_points(folder / "transistor_points.csv")
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    model, _ = fit_model(fitted, noise_floor_dbm_hz=figure(figures, "noise_floor_dbm_hz", log),
                         noise_figure_db=figure(figures, "noise_figure_db", log), form=CHOSEN_FORM)
    check = np.array([not np.any(np.isclose(value, fitted.input_dbm, rtol=0, atol=1e-9))
                      for value in points.input_dbm])
    if check.sum() != 1:
        raise DatasheetError(f"{folder}: transistor_points.csv holds {check.sum()} points "
                             "beyond the fit points, expected the one check point")
    bench_gain = figure(figures, "model_gain_high_db", log)
    refit_gain = model.gain_db(points.input_dbm[check][0])
    if abs(refit_gain - bench_gain) > REFIT_TOLERANCE_DB:
        raise DatasheetError(f"{folder}: the model refitted from fit_points.csv gives "
                             f"{refit_gain:.3f} dB at the check point, the bench logged "
                             f"{bench_gain:.3f} dB")
    text_path = folder / "model.txt"
    if not text_path.is_file():
        raise DatasheetError(f"{text_path}: no such file")
    return ModelCorner(corner, folder, figures, points, fitted, check, model,
                       text_path.read_text().rstrip())


def model_corners(run):
    """The model of every corner of the model rows, and why it is missing where it is."""
    row = run.configurations[MAIN].row("model_agreement")
    corners = row.corners or [corner["name"] for corner in run.configurations[MAIN].corners]
    found, missing = {}, {}
    for corner in corners:
        try:
            found[corner] = load_model(run.spec / "model" / corner, corner)
        except DatasheetError as error:
            missing[corner] = str(error)
    return found, missing


def worst_compression_corner(run):
    summary = next(item for item in run.summaries(MAIN) if item.row.name == "compression")
    if not summary.measured:
        raise DatasheetError("the compression row has no value, so no corner is worst")
    return summary.greatest.where.corner


def sweep(model_corner):
    points = model_corner.points
    if not np.all(np.isfinite(points.supply_w)):
        raise DatasheetError(f"{model_corner.folder}: a transistor point without supply power")
    return plots.Sweep(model_corner.corner, points.input_dbm, points.output_dbm,
                       points.supply_w, model_corner.check, model_corner.model)


def stability_traces(run):
    traces = []
    wheres = []
    for row in run.configurations[MAIN].rows:
        if row.bench != "stability":
            continue
        for value in run.values[MAIN]:
            if value.row == row.name and value.where not in wheres:
                wheres.append(value.where)
    if not wheres:
        raise DatasheetError("no stability row has a value in the run")
    for where in wheres:
        path = run.spec / "stability" / where.folder / "stability_s.txt"
        try:
            frequency, s = read_sparameters(path, 4)
        except RecordError as error:
            raise DatasheetError(str(error)) from None
        if frequency[0] > LOW_HZ * (1 + 1e-6) or frequency[-1] < HIGH_HZ * (1 - 1e-6):
            raise DatasheetError(f"{path}: grid does not span 10 MHz to 20 GHz")
        sdd, _, _, scc = mixed_mode(s)
        traces.append(plots.Stability(where.label(), frequency, mu(sdd), mu(scc)))
    return traces


def wake_record(run):
    folder = run.spec / "wake" / Where(TYPICAL, 1).folder
    path = folder / "wake_waveform.txt"
    try:
        time, vectors = read_transient(path, WAKE_VECTORS)
    except RecordError as error:
        raise DatasheetError(str(error)) from None
    return path, time, vectors


def value_at(run, row, where, configuration=MAIN):
    for value in run.values[configuration]:
        if value.row == row and value.where == where:
            return value.value
    return None


# Sections

def header_lines(run, arguments):
    stamp = run.stamp()
    lines = ["pa_top datasheet", "================", ""]
    lines += paragraph(
        f"This page is generated by ``{arguments}`` (pirouette_pa/datasheet.py, make datasheet),",
        "so edits by hand are lost at the next run.",
        f"It was written at commit {commit_text(run.root)} from the sign-off run of make test in",
        f"{run.folder}, whose {MAIN}/report.json is dated {stamp}.")
    rows = []
    for name in CONFIGURATIONS:
        report = run.reports[name]
        verdict = f"SIGNOFF {report['verdict']}"
        changed = changed_inputs(run, name)
        recorded = "every recorded source file matches" if not changed else \
            "differs: " + ", ".join(changed)
        rows.append([f"signoff/{name}.toml", verdict, recorded])
    lines += list_table(["Configuration", "Verdict", "Inputs against this commit"], rows,
                        widths=[25, 20, 55])
    return lines


def design_lines():
    lines = heading("Design")
    lines += paragraph(
        "pa_top is a 2.4 GHz class-B power amplifier hard macro on SKY130 for an industrial",
        "wireless sensor chip. It delivers 14 dBm into 50 Ohm from a 2.25 to 2.75 V supply over",
        "-40 to 125 C, and sleeps in a power-down state between bursts.")
    lines += paragraph(
        "The input balun turns the 50 Ohm single-ended input into the gates of the driver pair",
        "(pa_driver), a neutralized class-AB pair that feeds the power stage through an",
        "interstage transformer. The power stage (pa_power_stage) is a differential class-B pair",
        "of nfet_g5v0d10v5 devices biased near threshold. Cross-coupled MIM capacitors cancel",
        "most of its gate-drain feedback in differential mode, and gate resistors keep mu above 1.",
        "The output balun brings the drains back to 50 Ohm. The power stage is drawn in Magic,",
        "and every transistor figure of the amplifier simulates its extracted netlist.")
    lines += paragraph(
        "A mirror bias generator (pa_bias) sets both stages from the reference current at iref,",
        "and cuts the reference off in power-down. Three level shifters (pa_level_shifter)",
        "bring the enables up from vdd_logic, and a comparator with hysteresis (pa_bias_ready)",
        "raises bias_ready once the power-stage bias passes vthreshold. The wake-up sequencer",
        "(rtl/pa_sequencer.sv) is placed outside the macro in the vdd_logic domain.")
    lines += ["::", ""]
    diagram = r"""
            vdd_logic domain (1.8 V)             |           vdd domain (2.25 to 2.75 V)
 enable --> pa_sequencer --en_*--> pa_level_shifter x3 --> pa_bias --> bias_driver, bias_power
 clk, rst_n       ^                                           |   iref (20 uA)
                  +------------ bias_ready <---- pa_bias_ready (vbias_power against vthreshold)

 rf_in --> input balun --> pa_driver --> interstage --> pa_power_stage --> output balun --> rf_out
"""
    lines += ["   " + line if line else "" for line in diagram.strip("\n").splitlines()]
    return lines + [""]


def pin_lines():
    lines = heading("Pins")
    pins = [
        ["rf_in", "input", "RF", "50 Ohm single-ended input, through the input balun"],
        ["rf_out", "output", "RF", "50 Ohm single-ended output, from the output balun"],
        ["vdd", "supply", "2.25 to 2.75 V", "driver, power stage, bias and comparator"],
        ["vss", "ground", "", "every block, and the substrate of the drawn stage"],
        ["vdd_logic", "supply", "1.62 to 1.98 V", "level shifters and bias_ready output"],
        ["iref", "input", "vdd", f"reference current, {IREF_UA} uA into the pin, cut off "
         "while en_bias is low"],
        ["vthreshold", "input", "vdd", f"threshold of the bias-ready comparator "
         f"({VTHRESHOLD_V} V in the testbenches, through 10 kOhm)"],
        ["en_bias", "input", "vdd_logic", "enables the bias generator and the comparator"],
        ["en_driver", "input", "vdd_logic", "enables the driver bias"],
        ["en_power", "input", "vdd_logic", "enables the power-stage bias"],
        ["bias_ready", "output", "vdd_logic", "high while the power-stage bias is above "
         "vthreshold, held low while en_bias is low"],
    ]
    lines += paragraph("The enables come from the sequencer, which is clocked at "
                       f"{CLOCK_MHZ} MHz and is not part of the macro.")
    return lines + list_table(["Pin", "Direction", "Domain", "Function"], pins,
                              widths=[14, 12, 18, 56])


def operating_lines(configuration):
    corners = configuration.corners
    typical = configuration.corner(TYPICAL)

    def span(key, params=False):
        found = [(corner.get("params", {}) if params else corner)[key] for corner in corners]
        return limit_number(min(found)), limit_number(max(found))

    vdd, logic, temp = span("vdd"), span("vdd_logic", params=True), span("temp")
    lines = heading("Operating conditions")
    rows = [
        ["Supply vdd", vdd[0], limit_number(typical["vdd"]), vdd[1], "V"],
        ["Supply vdd_logic", logic[0], limit_number(typical["params"]["vdd_logic"]), logic[1],
         "V"],
        ["Temperature", temp[0], limit_number(typical["temp"]), temp[1], "C"],
        ["Reference current at iref", "", str(IREF_UA), "", "uA"],
        ["Sequencer clock", "", str(CLOCK_MHZ), "", "MHz"],
        ["Carrier", "2.40", str(CARRIER_GHZ), "2.48", "GHz"],
        ["Source and load", "", "50", "", "Ohm"],
    ]
    lines += list_table(["Condition", "Minimum", "Typical", "Maximum", "Unit"], rows,
                        widths=[40, 15, 15, 15, 15])
    lines += paragraph(
        "Every row is simulated at each corner below unless it names its own. The kit's",
        "resistors and capacitors move with the transistors at the specification's corners",
        "(high with slow transistors, low with fast ones) and against them at the crossings",
        "whose names end in _passives.")
    corner_rows = []
    for corner in corners:
        passives = corner.get("res", "nominal")
        corner_rows.append([corner["name"], corner["process"], limit_number(corner["vdd"]),
                            limit_number(corner.get("params", {}).get("vdd_logic", math.nan)),
                            limit_number(corner["temp"]), passives])
    lines += list_table(["Corner", "Process", "vdd (V)", "vdd_logic (V)", "Temperature (C)",
                         "Resistors and capacitors"], corner_rows)
    return lines


def characteristics_lines(run):
    lines = heading("Electrical characteristics")
    lines += paragraph(
        "Minimum and maximum are taken over the corners of each row and name the corner,",
        "and typical is the value at tt (the mean of its samples for sampled rows).",
        "The source column says where each figure comes from: extracted for pa_top with the",
        "power stage extracted from its layout and the other blocks from their schematics",
        "(signoff's values.csv writes schematic for these, because the other blocks are",
        "schematics), schematic for the comparator simulated alone, model for the behavioural",
        "model, RTL for the sequencer's testbenches in Icarus and routed for its OpenROAD flow.")
    summaries = []
    for name in CONFIGURATIONS:
        summaries += run.summaries(name)
    order = {bench: place for place, bench in enumerate(BENCH_ORDER)}
    summaries.sort(key=lambda item: order.get(item.row.bench, len(order)))
    rows = []
    main_corners = [corner["name"] for corner in run.configurations[MAIN].corners]
    for summary in summaries:
        row = summary.row
        low, typical, high = value_cells(summary)
        limit = row.limit_text()
        if summary.status() == "missed":
            limit += ", missed"
        source = row.mark
        if row.configuration != MAIN:
            source += f" ({row.configuration})"
        rows.append([row.about or row.name, conditions_text(summary, main_corners), low, typical,
                     high, row.unit, limit, source])
    lines += list_table(["Parameter", "Conditions", "Minimum", "Typical", "Maximum", "Unit",
                         "Limit", "Source"], rows, widths=[26, 16, 13, 9, 13, 5, 11, 7])
    lines += paragraph(
        "The rows of pa_power_stage hold the drawn stage alone behind the interstage secondary,",
        "and those of pa_flat simulate the stage with its 240 fingers as extracted, where the",
        "other rows merge them into one device a side. The extraction holds capacitance only,",
        "so every row carries the drawn stage's resistance in pa_core: a source path and a",
        "drain and gate path a side, written by make stage_paths from the RC extraction of the",
        "same layout as kit resistors of each layer, so that they follow the corner and the",
        "temperature. The rows power_stage_source_path to power_stage_core_paths_low judge that",
        "metal (power_stage_metal, at nominal sheet values and the 125 C currents).")
    return lines


def model_lines(models, missing, tt_model):
    lines = heading("Behavioural model")
    lines += paragraph(
        "The model is memoryless. At each corner benches/model.py runs single-tone transients",
        "of the extracted pa_top at 2.44 GHz and a .noise run. pirouette_pa/model.py takes the",
        "gain in dB as a monotone cubic through the points, the form that make model_forms chose",
        "against dense transistor sweeps (doc/model_forms.rst). AM-PM is a quadratic in input",
        "power, and the output noise floor comes from .noise. One more transient, at the input",
        "where the model gives 14 dBm, checks the model against the transistors (the",
        "model_agreement row). The held-out error is the rms error of the chosen form at each",
        "inner fit point when that point is kept out of the fit. ngspice has no periodic noise",
        "analysis, so the noise figure is an estimate from .noise. doc/model.rst gives the",
        "equations.")
    fit_rows, figure_rows = [], []
    for corner, found in models.items():
        log = found.folder / "command.log"
        amam = found.model.amam
        check_gain = figure(found.figures, "check_gain_db", log)
        model_gain = figure(found.figures, "model_gain_high_db", log)
        fit_rows.append([corner, amam.name, str(len(found.fitted.input_dbm)),
                         number(found.model.form_errors_db.get(amam.name, math.nan)), number(model_gain),
                         number(check_gain), number(figure(found.figures, "gain_error_db", log))])
        figure_rows.append([corner] + [number(figure(found.figures, name, log)) for name in
                                       ("op1db_dbm", "am_pm_high_deg", "noise_floor_dbm_hz",
                                        "noise_figure_db", "backoff_output_dbm", "acpr_dbc")])
    lines += list_table(["Corner", "AM-AM form", "Fit points", "Held-out error (dB)",
                         "Model gain at 14 dBm (dB)",
                         "Transistor gain (dB)", "Difference (dB)"], fit_rows)
    lines += list_table(["Corner", "OP1dB (dBm)", "AM-PM from the lowest point to 14 dBm (deg)",
                         "Noise floor (dBm/Hz)", "Noise figure (dB)",
                         "Back-off output (dBm)", "ACPR (dBc)"], figure_rows)
    for corner, reason in missing.items():
        lines += paragraph(f"There is no model at {corner} ({escape(reason)}).")
    lines += paragraph("At tt the fitted model reads:")
    lines += ["::", ""] + ["   " + line for line in tt_model.text.splitlines()] + [""]
    return lines


def curve_lines(run, images, source_text, worst):
    lines = heading("Main curves")
    layout = os.path.relpath(run.root / LAYOUT_PICTURE, images["directory"])
    lines += figure_block(
        images["power_sweep"],
        f"Output power, gain and PAE against available input power at tt and at {worst}, the "
        "corner of the largest compression. Markers are transistor points of the extracted "
        "pa_top (the check point as a cross) and lines the model fitted at the same corner. "
        f"{source_text}", "power sweep")
    lines += figure_block(
        images["stability"],
        "Differential and common-mode mu of pa_core with the extracted power stage from 10 MHz "
        f"to 20 GHz at every corner of the stability rows. {source_text}", "stability")
    lines += figure_block(
        images["backoff"],
        "Spectrum of the 16-QAM burst at 6 dB back-off from the model's OP1dB at tt. The source "
        "is scaled to the output's channel power, and the shaded bands are the main and the two "
        f"adjacent channels of the ACPR. Model. {source_text}", "back-off spectrum")
    lines += figure_block(
        layout,
        "The drawn power stage, common centroid in two rows. The picture is drawn from "
        "build/layout/pa_power_stage.gds by make layout_png, not by the run.",
        "power stage layout")
    return lines


def sequencer_lines(run, image, source_text, wake_ns):
    lines = heading("Wake-up sequencer")
    lines += paragraph(
        "The sequencer passes enable and bias_ready through two-flop synchronizers. On enable",
        "it raises en_bias and waits for bias_ready, which it accepts only after it has seen it",
        "low in that state. It then raises en_driver and, two cycles later, en_power. If",
        "bias_ready has not come 128 cycles (4 us) after en_bias, every enable drops and",
        "timeout is held until enable falls. A falling enable turns the stages off in reverse",
        "order. doc/sequencer.rst describes the RTL, its testbench and the reset test.")
    if wake_ns is None:
        settled = "The run holds no wake_time at tt sample 1."
    else:
        settled = (f"The power-stage gate settles within 5% of its final bias {number(wake_ns)} ns "
                   "after enable rises.")
    lines += figure_block(
        image,
        "Wake-up at tt, mismatch sample 1: the enables and bias_ready as logic levels above, and "
        "the power-stage bias (vbias) and mean gate voltage below. The 5% band of the gate is "
        f"dotted. {settled} Extracted pa_top with the sequencer RTL in Icarus. {source_text}",
        "wake-up")
    rows = []
    for summary in run.summaries(MAIN):
        if summary.row.bench in ("sequencer", "sequencer_flow"):
            low, typical, high = value_cells(summary)
            value = typical or low or high
            rows.append([summary.row.about, value, summary.row.unit, summary.row.limit_text(),
                         summary.row.mark])
    lines += list_table(["Row", "Value", "Unit", "Limit", "Source"], rows,
                        widths=[50, 15, 7, 15, 13])
    return lines


def pending_figure(run, key):
    """What the run says about a pending key."""
    parts = key.split(":")
    if len(parts) < 2:
        return "outside the sign-off run"
    name, check = parts[0], parts[1]
    item = parts[2] if len(parts) > 2 else "*"
    texts = []
    for configuration in CONFIGURATIONS:
        if not (fnmatch.fnmatchcase(configuration, name)
                or configuration.startswith(name + "-")):
            continue
        if check == "spec":
            for summary in run.summaries(configuration):
                if fnmatch.fnmatchcase(summary.row.name, item):
                    texts.append(summary.worst_text() + f" ({summary.row.limit_text()})"
                                 if summary.measured else "not measured")
        else:
            found = run.reports[configuration].get("checks", {}).get(check)
            if found is None:
                texts.append(f"no {check} check in the report")
                continue
            for entry in found.get("items", []):
                if fnmatch.fnmatchcase(entry.get("name", ""), item):
                    texts.append(entry.get("text", entry.get("status", "")))
            if not texts:
                texts.append(f"{check}: {found.get('status', 'no status')}")
    return "; ".join(texts) if texts else "no such row in the run"


def conditions_lines(run):
    lines = heading("Conditions of use")
    lines += paragraph(
        "Every figure above comes from benches that model what the chip around the macro adds.",
        "The RF source and load return to the macro's vss, and vdd reaches the center taps of",
        f"the interstage primary and of the output balun through a supply lead of {SUPPLY_LEAD_NH:g} nH",
        f"and {SUPPLY_LEAD_OHM:g} Ohm. The macro carries its own decoupling at both taps: 23 pF of MIM",
        "beside a 6 Ohm, 70 pF damper at the output balun's tap, and a 10 Ohm, 5 pF snubber at",
        "the interstage tap, so the amplifier needs no decoupling of its own outside the macro.",
        "vdd_logic must be present whenever vdd is. It rises no later than vdd and is never",
        "removed while vdd is up. While vdd_logic is absent the level shifters turn every bias",
        "on, and the macro leaves power-down.")
    lines += paragraph(
        f"A supply lead of up to {CROSSING_LEAD_NH:g} nH is allowed. The crossings (make crossings,",
        "doc/crossings.rst, run outside the sign-off) repeat the stability, large-signal and",
        f"ringing benches with {CROSSING_LEAD_NH:g} nH at both taps. Ground shared between vss and the",
        "RF source and load returns must stay well under 0.1 nH, because it feeds the output",
        "back to the input and raises gain and compression. The crossings show its effect with",
        "0.1 nH.")

    lines += paragraph(
        "The harmonics at rf_out at 14 dBm output, from the sign-off run's large-signal bench,",
        "are below. The second harmonic falls at 4.88 GHz and the third at 7.32 GHz, both in",
        "restricted bands of 47 CFR 15.205, and both lie in the spurious domain of EN 300 328.",
        "The filtering column is what the application must add at the stronger of the two",
        "harmonics, before any antenna gain, to meet the tighter of the two limits.")
    rows = []
    tightest = min(limit for _, limit in SPURIOUS_LIMITS_DBM)
    for corner in run.configurations[MAIN].corners:
        log = run.spec / "large_signal" / corner["name"] / "command.log"
        figures = read_figures(log)
        output = figure(figures, "pout_high_dbm", log)
        second = figure(figures, "harmonic2_dbc", log)
        third = figure(figures, "harmonic3_dbc", log)
        worst = max(output + second, output + third)
        rows.append([corner["name"], number(second), number(third), number(output + third),
                     number(max(0.0, worst - tightest))])
    lines += list_table(["Corner", "Second (dBc)", "Third (dBc)", "Third (dBm)",
                         "Filtering needed (dB)"], rows)
    lines += paragraph("Limits compared against: " + "; ".join(
        f"{name}, {limit:g} dBm" for name, limit in SPURIOUS_LIMITS_DBM) + ".")

    generator, mismatch = read_load_mismatch(run.root / LOAD_MISMATCH)
    lines += paragraph(
        "The load is 50 Ohm. Into a mismatched load the amplifier stays stable and its drains",
        "ring down once the drive is removed. The figures below are from make load_mismatch",
        "(doc/load_mismatch.rst, outside the sign-off run), with the extracted power stage, the",
        "drive held at the input that gives 14 dBm into 50 Ohm and the load turned through",
        f"eight phases. The table is read from {LOAD_MISMATCH},",
        generator[0].lower() + generator[1:])
    rows = []
    corners = list(dict.fromkeys(corner for corner, _ in mismatch))
    for corner in corners:
        for vswr in (2, 3):
            def of(name):
                key = (corner, f"{name}_vswr{vswr}")
                if key not in mismatch:
                    raise DatasheetError(f"{LOAD_MISMATCH}: no {key[1]} at {corner}")
                return mismatch[key]
            rows.append([corner, f"{vswr}:1",
                         f"{of('pout_change_min_db'):+.2f} to {of('pout_change_max_db'):+.2f}",
                         f"{of('pae_min_pct'):.1f} to {of('pae_max_pct'):.1f}",
                         number(of("peak_vds_max_v")), f"{of('ring_ratio_max'):.1e}"])
    lines += list_table(["Corner", "VSWR", "Output change (dB)", "PAE (%)", "Peak Vds (V)",
                         "Ringing 3 to 5 ns after the drive"], rows)
    lines += paragraph(
        f"Peak drain-source voltage is read against the {VDS_RATING_V:g} V rating of the",
        "nfet_g5v0d10v5 device.")
    return lines


def not_met_lines(run):
    lines = heading("Not run or not met")
    verdicts = [f"signoff/{name}.toml gives SIGNOFF {run.reports[name]['verdict']}"
                for name in CONFIGURATIONS]
    lines += paragraph(
        "This section lists what the run could not show: every check that failed, every row",
        "without a value, and every open item of signoff/pending. In this run",
        ", ".join(verdicts[:-1]) + f" and {verdicts[-1]}.")

    failed = []
    for name in CONFIGURATIONS:
        report = run.reports[name]
        for skipped in report.get("not_run", []):
            failed.append([name, str(skipped), "", "not run", ""])
        for check, result in report.get("checks", {}).items():
            for entry in result.get("items", []):
                if entry.get("status") == "fail":
                    failed.append([name, check, entry.get("name", ""), entry.get("text", ""),
                                   "pending" if entry.get("pending") else "not pending"])
    if failed:
        lines += paragraph("Checks that failed in the run:")
        lines += list_table(["Configuration", "Check", "Item", "Result", "Pending"], failed,
                            widths=[12, 8, 25, 45, 10])
    else:
        lines += paragraph("No check failed in the run.")

    unmeasured = []
    for name in CONFIGURATIONS:
        for summary in run.summaries(name):
            if not summary.measured:
                unmeasured.append([f"{name}:spec:{summary.row.name}", "not measured"])
            elif summary.missing or summary.unmeasured:
                gaps = summary.missing + summary.unmeasured
                unmeasured.append([f"{name}:spec:{summary.row.name}",
                                   f"no value at {', '.join(gaps)}"])
    if unmeasured:
        lines += paragraph("Rows without a value at some or all of their corners:")
        lines += list_table(["Row", "Gap"], unmeasured, widths=[40, 60])

    lines += paragraph(
        "Open items of signoff/pending, with the figure of this run where the item is a row of",
        "the sign-off. Items without a colon are the project's own and lie outside the run.")
    rows = [[key, pending_figure(run, key), reason] for key, reason in run.pending]
    lines += list_table(["Item", "Figure in this run", "Reason"], rows, widths=[22, 28, 50])
    return lines


# Document

def write_datasheet(run, out, arguments):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    layout = run.root / LAYOUT_PICTURE
    if not layout.is_file():
        raise DatasheetError(f"{layout}: no such picture (make layout_png draws it)")

    source_text = (f"Sign-off run of make test, {MAIN}/report.json of {run.stamp()}, "
                   f"commit {commit_text(run.root)}.")
    models, missing = model_corners(run)
    worst = worst_compression_corner(run)
    for corner in dict.fromkeys([TYPICAL, worst]):
        if corner in missing:
            raise DatasheetError(f"the power sweep needs the model at {corner}: {missing[corner]}")
    tt_model = models[TYPICAL]

    images = {"directory": out}
    images["power_sweep"] = "datasheet_power_sweep.png"
    curves = [sweep(tt_model)] + ([sweep(models[worst])] if worst != TYPICAL else [])
    plots.power_sweep(out / images["power_sweep"], curves,
                      f"{source_text} Points extracted, lines model.")

    images["stability"] = "datasheet_stability.png"
    plots.stability(out / images["stability"], stability_traces(run),
                    f"{source_text} Extracted.")

    images["backoff"] = "datasheet_backoff.png"
    frequency, source, output = read_spectrum(tt_model.folder / "backoff_spectrum.csv")
    log = tt_model.folder / "command.log"
    plots.backoff(out / images["backoff"], frequency, source, output,
                  figure(tt_model.figures, "acpr_dbc", log),
                  figure(tt_model.figures, "backoff_output_dbm", log), f"{source_text} Model.")

    wake_image = "datasheet_wake.png"
    _, time, vectors = wake_record(run)
    wake_ns = value_at(run, "wake_time", Where(TYPICAL, 1))
    vdd_logic = run.configurations[MAIN].corner(TYPICAL)["params"]["vdd_logic"]
    plots.wake(out / wake_image, time, vectors, vdd_logic, wake_ns,
               f"{source_text} Extracted, sequencer RTL.")

    lines = header_lines(run, arguments)
    lines += design_lines()
    lines += pin_lines()
    lines += operating_lines(run.configurations[MAIN])
    lines += characteristics_lines(run)
    lines += model_lines(models, missing, tt_model)
    lines += curve_lines(run, images, source_text, worst)
    lines += sequencer_lines(run, wake_image, source_text, wake_ns)
    lines += conditions_lines(run)
    lines += not_met_lines(run)
    while lines and not lines[-1]:
        lines.pop()
    path = out / "datasheet.rst"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--run", default="build/signoff",
                        help="folder of the sign-off run (default build/signoff)")
    parser.add_argument("--out", default="doc", help="folder of datasheet.rst and its plots")
    parser.add_argument("--root", default=".", help="project root (default the current folder)")
    arguments = parser.parse_args(argv)
    command = f"{COMMAND} --run {arguments.run} --out {arguments.out}"
    if arguments.root != ".":
        command += f" --root {arguments.root}"
    try:
        run = load_run(arguments.run, arguments.root)
        path = write_datasheet(run, arguments.out, command)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
