import json
from pathlib import Path

import pytest

from pirouette_pa import datasheet
from pirouette_pa.datasheet import (CONFIGURATIONS, DatasheetError, Run, Where, load_configuration,
                                    load_run, read_pending, read_values, summarize, value_cells)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def configurations():
    return {name: load_configuration(ROOT / "signoff" / f"{name}.toml", ROOT)
            for name in CONFIGURATIONS}


def corner_names(configuration):
    return [corner["name"] for corner in configuration.corners]


def summary_of(configurations, values, name):
    configuration = configurations["pa"]
    return summarize(configuration.row(name), values, corner_names(configuration))


def reversed_copy(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


# Minimum, typical and maximum

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_minimum_typical_and_maximum_name_their_corners(configurations, tmp_path, order):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(tmp_path)
    summary = summary_of(configurations, read_values(path), "compression")
    assert value_cells(summary) == ("0.4420 (ff_cold)", "0.6603", "1.631 (ss_hot)")
    assert summary.worst.where == Where("ss_hot")
    assert summary.status() == "missed"


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_sampled_row_gives_its_worst_sample_and_count(configurations, tmp_path, order):
    path = CASES / "values.csv" if order == "as written" else reversed_copy(tmp_path)
    summary = summary_of(configurations, read_values(path), "wake_time")
    low, typical, high = value_cells(summary)
    assert low == "364.4 (tt, sample 2)"
    assert typical == "365.4 (mean of 2)"
    assert high == "389.5 (ss_cold, sample 2)"
    conditions = datasheet.conditions_text(summary, corner_names(configurations["pa"]))
    assert "4 in all, worst ss_cold, sample 2" in conditions
    assert summary.missing == ["tt (2 of 8 samples)", "ss_hot", "ss_cold (2 of 8 samples)",
                               "ff_hot", "ff_cold"]


def test_row_at_a_raised_supply_names_it(configurations):
    values = read_values(CASES / "values.csv")
    summary = summary_of(configurations, values, "power_added_efficiency_ss_hot_high_supply")
    assert value_cells(summary) == ("18.01 (ss_hot, vdd 2.75 V)", "", "")
    assert Where.parse("ss_hot vdd=2.75").folder == "ss_hot_vdd_2.75"
    assert Where.parse("tt sample 3").folder == "tt_sample_3"


def test_row_without_a_value_is_not_measured(configurations):
    values = read_values(CASES / "values.csv")
    summary = summary_of(configurations, values, "model_agreement")
    assert value_cells(summary) == ("", "not measured", "")
    assert summary.status() == "not measured"


def test_nan_value_is_not_taken_as_measured(configurations):
    values = read_values(CASES / "values.csv")
    summary = summary_of(configurations, values, "power_down_current")
    assert summary.unmeasured == ["ff_hot"]
    assert summary.status() == "not measured everywhere"
    assert not summary.met


# Missing and garbled runs

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off run here"):
        load_run(tmp_path / "signoff", ROOT)
    assert datasheet.main(["--run", str(tmp_path / "signoff"), "--out", str(tmp_path / "doc"),
                           "--root", str(ROOT)]) == 1
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_missing_values_fail(tmp_path):
    for name in CONFIGURATIONS:
        folder = tmp_path / "signoff" / name
        folder.mkdir(parents=True)
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(DatasheetError, match=r"values\.csv: no such file"):
        load_run(tmp_path / "signoff", ROOT)


def test_missing_report_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    with pytest.raises(DatasheetError, match="report.json: no such report"):
        load_run(tmp_path / "signoff", ROOT)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    text = (CASES / "values.csv").read_text()
    path.write_text(text.replace("0.660252", "0.66O252"))
    with pytest.raises(DatasheetError, match="line 3"):
        read_values(path)
    path.write_text(text.replace("ss_cold sample 1", "ss_cold trial 1"))
    with pytest.raises(DatasheetError, match="trial"):
        read_values(path)
    path.write_text(text.replace("row,where", "name,where"))
    with pytest.raises(DatasheetError, match="header"):
        read_values(path)


# Not run or not met

def test_every_pending_row_is_in_the_not_met_section(configurations, tmp_path):
    pending = read_pending(CASES / "pending")
    assert len(pending) == 4
    values = {name: [] for name in CONFIGURATIONS}
    values["pa"] = read_values(CASES / "values.csv")
    reports = {name: {"verdict": "OPEN", "checks": {}} for name in CONFIGURATIONS}
    run = Run(ROOT, tmp_path, configurations, reports, values, pending)
    text = "\n".join(datasheet.not_met_lines(run))

    for key, reason in pending:
        assert f"* - {datasheet.escape(key)}\n" in text
        assert datasheet.escape(reason) in text
    assert "1.631 dB at ss_hot (at most 1)" in text
    assert "not measured; not measured" in text
    assert "outside the sign-off run" in text
    assert "no value at tt (2 of 8 samples), ss_hot" in text


# Load-mismatch figures

MISMATCH_TEXT = """# Generated by benches/load_mismatch.py (make load_mismatch) from the runs in build/x, commit abc.
corner,figure,value
tt,pout_change_min_db_vswr3,-2.5
ss_hot,pout_change_min_db_vswr3,-3.25
tt,peak_vds_max_v_vswr2,4.5
"""


def test_load_mismatch_figures_keep_corner_and_figure(tmp_path):
    path = tmp_path / "load_mismatch.csv"
    path.write_text(MISMATCH_TEXT)
    generator, figures = datasheet.read_load_mismatch(path)
    assert generator.startswith("Generated by benches/load_mismatch.py")
    assert figures[("tt", "pout_change_min_db_vswr3")] == -2.5
    assert figures[("ss_hot", "pout_change_min_db_vswr3")] == -3.25
    assert figures[("tt", "peak_vds_max_v_vswr2")] == 4.5


def test_committed_load_mismatch_figures_are_read():
    _, figures = datasheet.read_load_mismatch(ROOT / datasheet.LOAD_MISMATCH)
    for corner in ("tt", "ss_hot", "ff_hot"):
        assert figures[(corner, "pout_change_min_db_vswr3")] < figures[(corner, "pout_change_max_db_vswr3")]


@pytest.mark.parametrize("text", [
    "",
    MISMATCH_TEXT.replace("# Generated", "Generated"),
    MISMATCH_TEXT.replace("corner,figure,value", "corner,value"),
    MISMATCH_TEXT.replace("-3.25", "low"),
    MISMATCH_TEXT.replace("tt,peak_vds_max_v_vswr2,4.5", "tt,peak_vds_max_v_vswr2"),
])
def test_garbled_load_mismatch_figures_fail(tmp_path, text):
    path = tmp_path / "load_mismatch.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_load_mismatch(path)


def test_missing_load_mismatch_figures_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_load_mismatch(tmp_path / "load_mismatch.csv")


def conditions_run(tmp_path, configurations, harmonics):
    run = Run(root=ROOT, folder=tmp_path, configurations=configurations, reports={}, values={}, pending=[])
    for corner in corner_names(configurations["pa"]):
        log = run.spec / "large_signal" / corner / "command.log"
        log.parent.mkdir(parents=True)
        second, third = harmonics.get(corner, (-70.0, -30.0))
        log.write_text(f"pout_high_dbm = 14\nharmonic2_dbc = {second}\nharmonic3_dbc = {third}\n")
    return run


def test_conditions_give_the_filtering_at_the_worst_harmonic(configurations, tmp_path):
    run = conditions_run(tmp_path, configurations, {"ss_hot": (-70.0, -24.0), "tt": (-50.0, -60.0)})
    text = "\n".join(datasheet.conditions_lines(run))

    # third harmonic 14 - 24 = -10 dBm against -41.2 dBm, second 14 - 50 = -36 dBm
    assert "   * - ss_hot\n     - -70\n     - -24\n     - -10\n     - 31.20" in text
    assert "   * - tt\n     - -50\n     - -60\n     - -46\n     - 5.200" in text
    assert "VSWR" in text and "3:1" in text


def test_conditions_fail_without_a_harmonic(configurations, tmp_path):
    run = conditions_run(tmp_path, configurations, {})
    log = run.spec / "large_signal" / "ff_cold" / "command.log"
    log.write_text("pout_high_dbm = 14\nharmonic2_dbc = -70\n")
    with pytest.raises(DatasheetError):
        datasheet.conditions_lines(run)
