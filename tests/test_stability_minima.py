import math

import pytest

from pirouette_pa import stability_minima
from pirouette_pa.stability_minima import BENCHES, FIGURES, Run, judge, table

AMPLIFIER, STAGE = BENCHES
CORNERS = {"tt": {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27}}


def figures(**changes):
    # each figure its own value, so that a swapped column shows
    values = {name: 1.0 + index / 100 for index, name in enumerate(FIGURES)}
    values.update(changes)
    return values


def write_post(folder, values, drop=()):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {'nan' if math.isnan(value) else value}" for name, value in values.items()
             if name not in drop]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def make_run(tmp_path, bench=STAGE, corner="tt"):
    return Run(bench, corner, tmp_path / bench.name / corner)


def test_run_with_every_figure(tmp_path):
    run = make_run(tmp_path)
    write_post(run.out / "spec" / STAGE.name / "tt", figures())
    assert judge(run, 0, "row power_stage_mu_differential, met: 1.04 (at least 1) at tt") == ""
    assert run.figures["sdd22_at_mu_dm"] == figures()["sdd22_at_mu_dm"]


def test_missed_row_is_a_result_and_a_failed_run_is_not(tmp_path):
    run = make_run(tmp_path)
    write_post(run.out / "spec" / STAGE.name / "tt", figures())
    assert judge(run, 1, "row power_stage_mu_differential, missed: 0.99 (at least 1) at tt") == ""
    assert "signoff exited 1" in judge(run, 1, "error: ngspice failed")
    assert "signoff exited 2" in judge(run, 2, "row power_stage_mu_differential, met: 1.04 at tt")


@pytest.mark.parametrize("change", ["drop", "nan", "none"])
def test_missing_or_nan_figure_fails(tmp_path, change):
    run = make_run(tmp_path)
    folder = run.out / "spec" / STAGE.name / "tt"
    if change == "drop":
        write_post(folder, figures(), drop=("scc12_scc21_at_mu_cm",))
        assert "no figure scc12_scc21_at_mu_cm" in judge(run, 0, "")
    elif change == "nan":
        write_post(folder, figures(sdd11_at_mu_dm=math.nan))
        assert "nan for sdd11_at_mu_dm" in judge(run, 0, "")
    else:
        assert "no such log" in judge(run, 0, "")


def test_extra_condition_must_be_there(tmp_path):
    run = make_run(tmp_path, AMPLIFIER, "ss_cold")
    write_post(run.out / "spec" / AMPLIFIER.name / "ss_cold", figures())
    assert "no such log" in judge(run, 0, "")
    condition, _ = AMPLIFIER.extra["ss_cold"]
    write_post(run.out / "spec" / AMPLIFIER.name / condition, figures(mu_dm_min=1.006))
    assert judge(run, 0, "") == ""
    assert run.extra_figures["mu_dm_min"] == 1.006


def test_table_columns_follow_the_mode(tmp_path):
    run = make_run(tmp_path)
    run.figures = figures()
    for mode, (_, least, where, terms) in stability_minima.MODES.items():
        lines = table([run], mode, CORNERS)
        cells = [line.split("- ", 1)[1] for line in lines[-6:]]
        assert cells[0] == "tt (tt, 2.5 V, 27 C)"
        assert cells[1:] == [f"{run.figures[least]:.4f}", f"{run.figures[where]:.3f}"] + [
            f"{run.figures[name]:.3g}" for name in terms]
