"""Plots of the datasheet and of make backoff, drawn with matplotlib's Agg backend."""

import inspect
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import burst, power
from .records import RecordError, figure, read_figures, read_spectrum

DPI = 100
SOURCE_FONT = 7
COLOURS = ["tab:blue", "tab:red", "tab:green", "tab:orange", "tab:purple", "tab:brown",
           "tab:gray", "tab:olive"]
LOGIC_NAMES = ["enable", "en_bias", "en_driver", "en_power", "bias_ready"]
WAKE_WINDOW_NS = (-100.0, 1000.0)
SETTLE_BAND = 0.05

# The channels of the ACPR are those of burst.acpr_dbc
_ACPR = inspect.signature(burst.acpr_dbc).parameters
CHANNEL_HZ = _ACPR["channel_hz"].default
OFFSET_HZ = _ACPR["offset_hz"].default


@dataclass
class Sweep:
    corner: str
    input_dbm: np.ndarray
    output_dbm: np.ndarray
    supply_w: np.ndarray
    check: np.ndarray
    model: object


@dataclass
class Stability:
    label: str
    frequency: np.ndarray
    mu_dm: np.ndarray
    mu_cm: np.ndarray


def _figure(width, height, rows=1, columns=1, **options):
    figure = Figure(figsize=(width, height), dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False, **options)
    return figure, axes


def _save(figure, path, source):
    figure.text(0.01, 0.01, source, fontsize=SOURCE_FONT, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})


def pae_pct(input_dbm, output_dbm, supply_w):
    """(Pout - Pin) / supply power, in percent."""
    gained = power.watts(np.asarray(output_dbm)) - power.watts(np.asarray(input_dbm))
    return 100 * gained / np.asarray(supply_w)


def power_sweep(path, sweeps, source):
    figure, axes = _figure(11, 3.8, 1, 3)
    output_axes, gain_axes, pae_axes = axes[0]
    for colour, item in zip(COLOURS, sweeps):
        low, high = item.model.input_range_dbm
        grid = np.linspace(low, high, 200)
        fitted = ~item.check
        output_axes.plot(grid, item.model.output_dbm(grid), color=colour,
                         label=f"{item.corner} model")
        gain_axes.plot(grid, item.model.gain_db(grid), color=colour)
        for axes_, values in ((output_axes, item.output_dbm),
                              (gain_axes, item.output_dbm - item.input_dbm),
                              (pae_axes, pae_pct(item.input_dbm, item.output_dbm, item.supply_w))):
            axes_.plot(item.input_dbm[fitted], values[fitted], "o", color=colour, markersize=5,
                       fillstyle="none")
            axes_.plot(item.input_dbm[item.check], values[item.check], "x", color=colour,
                       markersize=8)
        pae_axes.plot(item.input_dbm, pae_pct(item.input_dbm, item.output_dbm, item.supply_w),
                      color=colour, linewidth=0.8, label=f"{item.corner} transistors")
    output_axes.axhline(14.0, color="0.5", linestyle=":", linewidth=1)
    output_axes.set_ylabel("Output power (dBm)")
    gain_axes.set_ylabel("Power gain (dB)")
    pae_axes.set_ylabel("PAE (%)")
    for axes_ in axes[0]:
        axes_.set_xlabel("Available input power (dBm)")
        axes_.grid(True, linewidth=0.4, alpha=0.6)
    output_axes.legend(fontsize=8, loc="upper left")
    gain_axes.legend(handles=[
        Line2D([], [], color="0.3", label="model"),
        Line2D([], [], color="0.3", marker="o", fillstyle="none", linestyle="none",
               label="fit points"),
        Line2D([], [], color="0.3", marker="x", markersize=8, linestyle="none",
               label="check point")], fontsize=8, loc="lower left")
    pae_axes.legend(fontsize=8, loc="upper left")
    _save(figure, path, source)


def stability(path, traces, source):
    figure, axes = _figure(10, 4.0, 1, 2)
    for colour, trace in zip(COLOURS, traces):
        axes[0][0].semilogx(trace.frequency, trace.mu_dm, color=colour, linewidth=1,
                            label=trace.label)
        axes[0][1].semilogx(trace.frequency, trace.mu_cm, color=colour, linewidth=1,
                            label=trace.label)
    for axes_, title in zip(axes[0], ("Differential mode, mu(Sdd)", "Common mode, mu(Scc)")):
        axes_.axhline(1.0, color="black", linewidth=1.2, linestyle="--")
        axes_.set_xlim(10e6, 20e9)
        axes_.set_xlabel("Frequency (Hz)")
        axes_.set_ylabel("mu")
        axes_.set_title(title, fontsize=10)
        axes_.grid(True, which="both", linewidth=0.4, alpha=0.5)
    bottom = min(0.95, min(float(np.min(trace.mu_dm)) for trace in traces) - 0.02)
    axes[0][0].set_ylim(bottom=bottom)
    axes[0][1].set_ylim(bottom=min(0.95, min(float(np.min(trace.mu_cm)) for trace in traces)))
    axes[0][0].legend(fontsize=8)
    _save(figure, path, source)


def _rise(time, values, threshold):
    above = np.nonzero(values > threshold)[0]
    after = above[above > 0]
    rising = [index for index in after if values[index - 1] <= threshold]
    if not rising:
        raise ValueError("enable never rises in the wake record")
    return time[rising[0]]


def wake(path, time, vectors, vdd_logic, wake_ns, source):
    """Logic levels above, vbias and gate below, against time from the rise of enable."""
    enable = _rise(time, vectors["v(enable)"], 0.5 * vdd_logic)
    shown = (time - enable) * 1e9
    window = (shown >= WAKE_WINDOW_NS[0]) & (shown <= WAKE_WINDOW_NS[1])
    figure, axes = _figure(9, 5.5, 2, 1, sharex=True, gridspec_kw={"height_ratios": [1.2, 1]})
    logic_axes, bias_axes = axes[0][0], axes[1][0]

    names = [f"v({name})" for name in LOGIC_NAMES]
    for place, name in enumerate(names):
        offset = 1.5 * (len(names) - 1 - place)
        logic_axes.plot(shown[window], offset + vectors[name][window] / vdd_logic,
                        color=COLOURS[place], linewidth=1.2)
    logic_axes.set_yticks([1.5 * (len(names) - 1 - place) + 0.5 for place in range(len(names))])
    logic_axes.set_yticklabels(LOGIC_NAMES)
    logic_axes.set_ylim(-0.3, 1.5 * len(names))
    logic_axes.grid(True, axis="x", linewidth=0.4, alpha=0.6)

    gate = vectors["gate"]
    final = gate[0]
    bias_axes.plot(shown[window], vectors["vbias"][window], color="tab:blue", label="vbias")
    bias_axes.plot(shown[window], gate[window], color="tab:red", label="gate (mean)")
    for edge in (1 - SETTLE_BAND, 1 + SETTLE_BAND):
        bias_axes.axhline(edge * final, color="tab:red", linestyle=":", linewidth=0.8)
    for axes_ in (logic_axes, bias_axes):
        if wake_ns is not None:
            axes_.axvline(wake_ns, color="black", linestyle="--", linewidth=0.8)
        axes_.axvline(0.0, color="0.5", linestyle="-", linewidth=0.6)
    if wake_ns is not None:
        bias_axes.annotate(f"wake {wake_ns:.0f} ns", (wake_ns, 0.5 * final),
                           xytext=(6, 0), textcoords="offset points", fontsize=8)
    bias_axes.set_ylabel("Voltage (V)")
    bias_axes.set_xlabel("Time from the rise of enable (ns)")
    bias_axes.set_xlim(*WAKE_WINDOW_NS)
    bias_axes.legend(fontsize=8, loc="lower right")
    bias_axes.grid(True, linewidth=0.4, alpha=0.6)
    _save(figure, path, source)


def _channel_power(frequency, density, centre_hz):
    return burst.channel_power(frequency, density, centre_hz, CHANNEL_HZ)


def backoff(path, frequency, source_density, output_density, acpr_dbc, output_dbm, source):
    """Output spectrum of the model against the source, scaled to the same channel power."""
    scale = _channel_power(frequency, output_density, 0.0) / _channel_power(
        frequency, source_density, 0.0)
    figure, axes = _figure(8, 4.2)
    axes_ = axes[0][0]
    floor = 1e-30
    megahertz = frequency / 1e6
    axes_.plot(megahertz, 10 * np.log10(np.maximum(source_density * scale, floor) / 1e-3),
               color="0.5", linewidth=1, label="source, scaled to the same channel power")
    axes_.plot(megahertz, 10 * np.log10(np.maximum(output_density, floor) / 1e-3),
               color="tab:red", linewidth=1, label="model output")
    half = CHANNEL_HZ / 2e6
    axes_.axvspan(-half, half, color="tab:blue", alpha=0.08)
    axes_.text(0.0, 0.02, "main", transform=axes_.get_xaxis_transform(), ha="center",
               fontsize=8)
    for centre in (-OFFSET_HZ / 1e6, OFFSET_HZ / 1e6):
        axes_.axvspan(centre - half, centre + half, color="tab:orange", alpha=0.15)
        axes_.text(centre, 0.02, "adjacent", transform=axes_.get_xaxis_transform(),
                   ha="center", fontsize=8)
    axes_.set_xlabel("Offset from the carrier (MHz)")
    axes_.set_ylabel("Power density (dBm/Hz)")
    axes_.set_title(f"16-QAM at 6 dB back-off: output {output_dbm:.2f} dBm, "
                    f"ACPR {acpr_dbc:.1f} dBc (worse side)", fontsize=10)
    axes_.set_xlim(megahertz[0], megahertz[-1])
    axes_.grid(True, linewidth=0.4, alpha=0.6)
    axes_.legend(fontsize=8, loc="upper right")
    _save(figure, path, source)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "backoff":
        print("usage: python -m pirouette_pa.plots backoff MODEL_FOLDER OUTPUT.png",
              file=sys.stderr)
        return 2
    folder, output = Path(argv[1]), Path(argv[2])
    log = folder / "command.log"
    try:
        figures = read_figures(log)
        acpr = figure(figures, "acpr_dbc", log)
        level = figure(figures, "backoff_output_dbm", log)
        frequency, source_density, output_density = read_spectrum(folder / "backoff_spectrum.csv")
    except RecordError as error:
        print(f"backoff: {error}", file=sys.stderr)
        return 1
    backoff(output, frequency, source_density, output_density, acpr, level,
            f"make backoff, model bench at {folder.name}, {folder}. Model.")
    print(f"acpr_dbc = {acpr:.6g}")
    print(f"backoff_output_dbm = {level:.6g}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
