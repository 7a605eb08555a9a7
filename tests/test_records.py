import math
from pathlib import Path

import numpy as np
import pytest

from pirouette_pa import records
from pirouette_pa.records import (RecordError, figure_lines, read_sparameters,
                                  read_transient, read_wrdata)

CASES = Path(__file__).parent / "cases"


def fourport_admittance(frequency):
    """Nodal admittance of tests/cases/fourport.sp."""
    y = np.zeros((4, 4), dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, 1, 1 / 100)
    branch(0, 2, 1 / 30)
    branch(1, 3, 2j * np.pi * frequency * 1e-12)
    branch(3, None, 1 / 200)
    branch(2, None, 1 / 75)
    y[3, 0] += 10e-3
    return y


def test_sparameters_match_the_network():
    frequency, s = read_sparameters(CASES / "fourport_s.txt", 4)
    assert np.allclose(frequency, [1e9, 2e9, 3e9, 4e9])
    identity = np.eye(4)
    for point, hertz in enumerate(frequency):
        y = fourport_admittance(hertz)
        expected = np.linalg.solve(identity + 50 * y, identity - 50 * y)
        assert np.allclose(s[point], expected, atol=1e-8)

    # the transconductance makes S41 differ from S14, so a transposed reader fails
    assert abs(s[0, 3, 0] - s[0, 0, 3]) > 0.1


def test_transient_columns(tmp_path, wrdata):
    time = np.linspace(0, 1e-9, 11)
    path = wrdata(tmp_path / "point.txt", ["time", "v(rf_out)", "i(vvdd)"],
                  [time, 2 * time, -3 * time])
    read_time, traces = read_transient(path, ["v(rf_out)", "i(vvdd)"])
    assert np.allclose(read_time, time)
    assert np.allclose(traces["v(rf_out)"], 2 * time)
    assert np.allclose(traces["i(vvdd)"], -3 * time)
    with pytest.raises(RecordError, match="where 'i\\(vvdd_logic\\)'"):
        read_transient(path, ["v(rf_out)", "i(vvdd_logic)"])
    with pytest.raises(RecordError, match="2 vectors"):
        read_transient(path, ["v(rf_out)"])


def test_missing_record(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_wrdata(tmp_path / "absent.txt")


def ramp_record(tmp_path, wrdata):
    time = np.linspace(0, 1e-9, 21)
    return wrdata(tmp_path / "ramp.txt", ["time", "v(a)"], [time, np.sin(time * 1e9)])


def test_truncated_record(tmp_path, wrdata):
    path = ramp_record(tmp_path, wrdata)
    text = path.read_text()
    path.write_text(text[: len(text) - 9])
    with pytest.raises(RecordError, match="middle of a line"):
        read_wrdata(path)

    path.write_text(text[: text.index("\n") + 1])
    with pytest.raises(RecordError, match="0 data rows"):
        read_wrdata(path)


def test_garbled_records(tmp_path, wrdata):
    path = ramp_record(tmp_path, wrdata)
    good = path.read_text().splitlines(keepends=True)

    def fails(lines, message):
        path.write_text("".join(lines))
        with pytest.raises(RecordError, match=message):
            read_wrdata(path)

    fails(good[:5] + [good[5].replace("e-", "x-", 1)] + good[6:], "line 6: not a number")
    fails(good[:5] + [" ".join(good[5].split()[:1]) + " \n"] + good[6:], "line 6: 1 columns")
    fails(good[:5] + [good[5].split()[0] + " nan \n"] + good[6:], "line 6: non-finite")
    fails(good[1:], "no header line")
    fails(good[:5] + [good[6], good[5]] + good[7:], "does not increase")
    fails([], "empty record")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(RecordError, match="empty record"):
        read_wrdata(path)


def test_sparameter_layout_is_checked(tmp_path, wrdata):
    frequency = np.array([1e9, 2e9])
    names = ["frequency"] + [name for k in range(4) for name in (f"S_1_{k + 1}",) * 2]
    path = wrdata(tmp_path / "s.txt", names, [frequency] + [frequency * 0] * 8)
    with pytest.raises(RecordError, match="expected 32"):
        read_sparameters(path, 4)

    names = ["frequency"] + [name for row in (2, 1) for col in (1, 2) for name in (f"S_{row}_{col}",) * 2]
    path = wrdata(tmp_path / "s2.txt", names, [frequency] + [frequency * 0] * 8)
    with pytest.raises(RecordError, match="'S_2_1' where 'S_1_1'"):
        read_sparameters(path, 2)


def test_figure_lines():
    lines = figure_lines({"gain_db": 16.25, "transients": 7, "pae_pct": math.nan, "peak_v": None})
    assert lines == ["gain_db = 16.25", "transients = 7", "pae_pct = nan", "peak_v = nan"]


# Figures and the back-off spectrum

def spectrum(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_figure_by_name(tmp_path):
    assert records.figure({"acpr_dbc": -31.5}, "acpr_dbc", tmp_path / "command.log") == -31.5
    with pytest.raises(records.RecordError, match="no figure backoff_output_dbm"):
        records.figure({"acpr_dbc": -31.5}, "backoff_output_dbm", tmp_path / "command.log")


def test_spectrum_is_read(tmp_path):
    rows = [f"{2.44e9 + 1e6 * n:.6e},{1e-12:.3e},{2e-12:.3e}" for n in range(16)]
    frequency, source, output = records.read_spectrum(spectrum(tmp_path / "s.csv", [",".join(records.SPECTRUM_HEADER), *rows]))
    assert len(frequency) == 16 and source[0] == pytest.approx(1e-12) and output[-1] == pytest.approx(2e-12)


@pytest.mark.parametrize("lines, message", [
    (["frequency_hz,input,output"], "header"),
    (["frequency_hz,input_w_per_hz,output_w_per_hz", "1,2"], "three numbers"),
    (["frequency_hz,input_w_per_hz,output_w_per_hz", *[f"{10 - n},1,1" for n in range(16)]], "does not increase"),
    (["frequency_hz,input_w_per_hz,output_w_per_hz", *[f"{n},-1,1" for n in range(16)]], "negative"),
])
def test_garbled_spectrum_fails(tmp_path, lines, message):
    with pytest.raises(records.RecordError, match=message):
        records.read_spectrum(spectrum(tmp_path / "s.csv", lines))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such spectrum"):
        records.read_spectrum(tmp_path / "absent.csv")
