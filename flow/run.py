#!/usr/bin/env python3
"""pa_sequencer through the stock OpenROAD flow on sky130hd, with its slack and routing figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
DESIGN = "sky130hd/pa_sequencer/base"
NUM_CORES = 2


class FlowError(Exception):
    pass


def flow_environment():
    # The flags and job slots of a calling make would reach the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES")}
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return environment


def make(environment, work, targets, log):
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if done.returncode != 0:
        first = next((line.strip() for line in text.splitlines() if "ERROR" in line), "")
        raise FlowError(f"'{' '.join(command[3:])}' exited with {done.returncode}; {first + '; ' * bool(first)}see {log}")
    return text


def flow_settings(environment, work):
    names = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    text = make(environment, work, [f"print-{name}" for name in names], work / "settings.log")
    settings = dict(re.findall(r"(?m)^([A-Z_]+): (.*)$", text))
    missing = [name for name in names if not settings.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow's configuration gives no {', '.join(missing)}")
    corners = settings["CORNERS"].split()
    libraries = {}
    for corner in corners:
        files = settings.get(f"{corner.upper()}_LIB_FILES", "").split()
        if not files or not all(Path(name).is_file() for name in files):
            raise FlowError(f"corner {corner} has no readable Liberty: {files}")
        libraries[corner] = files
    return libraries


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow wrote no {path}")
    return path


def number(value, what):
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise FlowError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(found) or abs(found) > 1e20:
        raise FlowError(f"{what} is {found}, so nothing was timed")
    return found


def metric(metrics, name, source):
    if name not in metrics:
        raise FlowError(f"{source} has no {name}")
    return number(metrics[name], f"{name} in {source}")


def corner_timing(environment, work, results, corner, libraries):
    # One view loaded at a time, so no corner's latency mixes with another's
    if len(libraries) != 1:
        raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, and sta.tcl reads one")
    result = work / f"sta_{corner}.txt"
    log = work / f"sta_{corner}.log"
    environment = environment | {
        "STA_LIB": libraries[0], "STA_ODB": str(need(results / "6_final.odb")),
        "STA_SPEF": str(need(results / "6_final.spef")), "STA_SDC": str(SDC), "STA_RESULT": str(result)}
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(NUM_CORES), str(STA)],
                              stdout=output, stderr=subprocess.STDOUT, env=environment, cwd=work)
    text = log.read_text()
    if done.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} exited with {done.returncode}; see {log}")
    trouble = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error|\[ERROR|\[WARNING)", line)]
    if trouble:
        raise FlowError(f"OpenSTA at {corner}: {trouble[0].strip()}; see {log}")
    slack = dict(line.split(None, 1) for line in need(result).read_text().splitlines() if line.strip())
    return {check: number(slack.get(check), f"{check} slack at {corner}") for check in ("setup", "hold")}


def route_violations(logs, reports):
    source = need(logs / "5_2_route.json")
    metrics = json.loads(source.read_text())
    drc = metric(metrics, "detailedroute__route__drc_errors", source)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", source)
    if antenna < 0:
        raise FlowError(f"the flow skipped the antenna check after detailed routing ({source})")

    # The router writes its last DRC report even when it is clean
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"the flow wrote no {report}")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    if listed != drc:
        raise FlowError(f"{report} lists {listed} violations, and {source} counts {drc:g}")
    return int(drc), int(antenna)


def run(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = flow_environment()
    libraries = flow_settings(environment, work)

    make(environment, work, ["finish"], work / "flow.log")

    results, logs, reports = (work / part / DESIGN for part in ("results", "logs", "reports"))
    need(results / "6_final.gds")
    finish = need(logs / "6_report.json")
    metrics = json.loads(finish.read_text())
    setup = {"flow": metric(metrics, "finish__timing__setup__ws", finish)}
    hold = {"flow": metric(metrics, "finish__timing__hold__ws", finish)}
    for corner, files in libraries.items():
        timing = corner_timing(environment, work, results, corner, files)
        setup[corner], hold[corner] = timing["setup"], timing["hold"]
    drc, antenna = route_violations(logs, reports)

    for corner in libraries:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_flow_ns = {setup['flow']:.4f}")
    print(f"hold_slack_flow_ns = {hold['flow']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"cells = {metric(metrics, 'finish__design__instance__count__stdcell', finish):.0f}")
    print(f"cell_area_um2 = {metric(metrics, 'finish__design__instance__area__stdcell', finish):.1f}")
    print(f"core_area_um2 = {metric(metrics, 'finish__design__core__area', finish):.1f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {drc + antenna}")


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: flow/run.py [RUN_FOLDER]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    try:
        run(Path(folder).resolve())
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
