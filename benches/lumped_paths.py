"""ss_hot large-signal figures with the drawn stage's metal path resistances lumped into its merged netlist."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirouette_pa.records import RecordError, figure_lines, read_figures  # noqa: E402

CORNER = "ss_hot"
WORK = ROOT / "build" / "lumped_paths"
COMPARED = ["gain_high_db", "compression_db", "pae_high_pct", "stage_gain_db"]
LIMIT_DB = 0.2


class LumpError(Exception):
    pass


def run(command):
    """A signoff sim whose rows may miss (exit 1); its figures are read from its logs afterwards."""
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)
    if done.returncode not in (0, 1):
        raise LumpError(f"{' '.join(command)} exited {done.returncode}")


def lumped(cells, source_ohm, drain_ohm, gate_ohm):
    """The merged stage with its two devices moved into a pair that carries the lumped paths.

    The pair holds one source resistor shared by both sides, because the
    source metal is shared and the class-B sides conduct in turn, and a drain
    and a gate resistor a side. Kept in a subcircuit of its own, the paths
    count in the devices' share of the drive budget.
    """
    match = re.search(r"(\.subckt pa_power_stage .*?\n)(.*?)(\.ends pa_power_stage)", cells, re.S)
    if not match:
        raise LumpError("no pa_power_stage subcircuit in the sign-off netlist")
    body, pair = [], []
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and "nfet_g5v0d10v5" in line and fields[0].lower().startswith("x"):
            drain, gate, source = fields[1:4]
            side = drain.rsplit("_", 1)[-1]
            if (drain, gate, source) != (f"out_{side}", f"gate_{side}", "vss"):
                raise LumpError(f"unexpected device terminals: {line}")
            fields[1:4] = [f"inner_drain_{side}", f"inner_gate_{side}", "inner_source"]
            pair.append(" ".join(fields))
            pair.append(f"rlumped_drain_{side} out_{side} inner_drain_{side} {drain_ohm:.6g}")
            pair.append(f"rlumped_gate_{side} gate_{side} inner_gate_{side} {gate_ohm:.6g}")
        else:
            body.append(line)
    if len(pair) != 6:
        raise LumpError(f"expected the two merged devices of the stage, found {len(pair) // 3}")
    pair.append(f"rlumped_source inner_source vss {source_ohm:.6g}")
    body.append("xlumped_pair out_p out_n gate_p gate_n vss pa_lumped_pair")
    definition = "\n".join([".subckt pa_lumped_pair out_p out_n gate_p gate_n vss"] + pair + [".ends pa_lumped_pair", ""])
    return (cells[:match.start(1)] + definition + match.group(1) + "\n".join(body) + "\n"
            + cells[match.end(2):])


def main():
    if WORK.exists():
        shutil.rmtree(WORK)
    run(["signoff", "sim", "benches/power_stage_metal.toml", "power_stage_metal", "--out", str(WORK / "metal")])
    run(["signoff", "sim", "signoff/pa.toml", "large_signal", "--corner", CORNER, "--out", str(WORK / "signoff")])

    metal = read_figures(WORK / "metal" / "spec" / "power_stage_metal" / "tt" / "command.log")
    signoff_folder = WORK / "signoff" / "spec" / "large_signal" / CORNER
    reference = read_figures(signoff_folder / "command.log")

    folder = WORK / "lumped"
    folder.mkdir(parents=True)
    shutil.copy(signoff_folder / "header.spice", folder / "header.spice")
    spiceinit = WORK / "signoff" / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise LumpError(f"{spiceinit}: no start-up file of the sign-off run")
    shutil.copy(spiceinit, folder / ".spiceinit")
    cells = lumped((signoff_folder / "cells.spice").read_text(), metal["source_ohm_max"],
                   metal["drain_ohm_max"], metal["gate_wiring_ohm_max"])
    (folder / "cells.spice").write_text(cells)

    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_CORNER=CORNER)
    header = (folder / "header.spice").read_text()
    for name, parameter in (("SIGNOFF_VDD", "vdd"), ("SIGNOFF_VDD_LOGIC", "vdd_logic")):
        found = re.search(rf"^\.param {parameter}=(\S+)$", header, re.M)
        if not found:
            raise LumpError(f"{folder}/header.spice does not set {parameter}")
        environment[name] = found.group(1)
    done = subprocess.run([sys.executable, "benches/large_signal.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LumpError(f"large_signal with the lumped paths exited {done.returncode}, see {folder}/command.log")
    result = read_figures(folder / "command.log")

    print(f"lumped: source {metal['source_ohm_max']:.4g} Ohm shared, drain {metal['drain_ohm_max']:.4g} Ohm"
          f" and gate wiring {metal['gate_wiring_ohm_max']:.4g} Ohm a side")
    shifts = {}
    for name in COMPARED:
        shifts[f"{name}_shift"] = result[name] - reference[name]
        print(f"{name}: {reference[name]:.4g} signed off, {result[name]:.4g} lumped")
    print("\n".join(figure_lines(shifts)))
    worst = max(abs(shifts[f"{name}_shift"]) for name in ("gain_high_db", "compression_db"))
    print(f"largest shift of gain or compression {worst:.3g} dB against {LIMIT_DB} dB")
    # nan (14 dBm not reached with the paths in) fails like a shift too large
    return 0 if worst <= LIMIT_DB else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LumpError, RecordError, KeyError, OSError) as error:
        sys.exit(f"lumped_paths: {error}")
