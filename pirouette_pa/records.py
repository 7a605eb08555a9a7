"""Readers for ngspice wrdata files, the figure lines that benches print and the back-off spectrum."""

import math
import re
from pathlib import Path

import numpy as np

SPECTRUM_HEADER = ["frequency_hz", "input_w_per_hz", "output_w_per_hz"]


class RecordError(ValueError):
    """A record that is missing, cut short, garbled or unfit for its measurement."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the column names of the header line and the data as a 2-D array.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    text = path.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise RecordError(f"{path}: no header line (wr_vecnames not set)")

    # A line cut in the middle of a number can still parse, so a record
    # that does not end with a newline is taken as cut.
    if not text.endswith("\n"):
        raise RecordError(f"{path}: record ends in the middle of a line")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(
                f"{path}, line {number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0, 0]) + 2
        raise RecordError(f"{path}, line {row}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 3
        raise RecordError(f"{path}, line {row}: {names[0]} does not increase")
    return names, data


def _match(header, wanted, path):
    if header.lower() != wanted.lower():
        raise RecordError(f"{path}: column {header!r} where {wanted!r} was expected")


def read_transient(path, vectors):
    """Read real vectors of a transient, in the order they were written.

    Returns time and a dict of the vectors by the names asked for.
    """
    names, data = read_wrdata(path)
    if len(names) != len(vectors) + 1:
        raise RecordError(f"{path}: {len(names) - 1} vectors, expected {len(vectors)}")
    _match(names[0], "time", path)
    for header, wanted in zip(names[1:], vectors):
        _match(header, wanted, path)
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(vectors)}


def sparameter_names(ports):
    return [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def read_sparameters(path, ports):
    """Read S_i_j of an sp analysis written row-major as complex vectors.

    ngspice writes each complex vector as two columns (real, imaginary) under
    the same name. Returns frequency and S with shape (points, ports, ports).
    """
    names, data = read_wrdata(path)
    wanted = sparameter_names(ports)
    if len(names) != 2 * len(wanted) + 1:
        raise RecordError(
            f"{path}: {len(names) - 1} columns, expected {2 * len(wanted)} for {ports} ports")
    _match(names[0], "frequency", path)
    for k, name in enumerate(wanted):
        _match(names[1 + 2 * k], name, path)
        _match(names[2 + 2 * k], name, path)
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], values.reshape(-1, ports, ports)


def read_figures(path):
    """The "name = value" lines of a bench log, the last of each name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
    if not figures:
        raise RecordError(f"{path}: no figure lines")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise RecordError(f"{path}: no figure {name}")
    return figures[name]


def read_spectrum(path):
    """Frequency, source and output densities of backoff_spectrum.csv."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such spectrum")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or [word.strip() for word in lines[0].split(",")] != SPECTRUM_HEADER:
        raise RecordError(f"{path}: header {lines[0] if lines else ''!r}, "
                          f"expected {','.join(SPECTRUM_HEADER)}")
    try:
        data = np.array([[float(word) for word in line.split(",")] for line in lines[1:]
                         if line.strip()])
    except ValueError:
        raise RecordError(f"{path}: a line that is not three numbers") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 16:
        raise RecordError(f"{path}: {len(data)} lines of three numbers expected")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise RecordError(f"{path}: non-finite or negative density")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: frequency does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def figure_lines(figures):
    """Format figures as 'name = number' lines, nan for anything missing."""
    lines = []
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            lines.append(f"{name} = nan")
        elif float(value).is_integer() and abs(value) < 1e15:
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines
