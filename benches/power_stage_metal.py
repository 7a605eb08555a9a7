"""Metal of the drawn power stage from an RC extraction: path resistances and current density against the kit's limits."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirouette_pa import metal  # noqa: E402

CONFIG = "signoff/pa_power_stage.toml"
CELL = "pa_power_stage"
GROUND = "vss"
SIDES = {"p": ("out_p", "gate_p", "in_p"), "n": ("out_n", "gate_n", "in_n")}
FINGER_MODEL = "nfet_g5v0d10v5"
GATE_RESISTOR_MODEL = "res_high_po"
TECH = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Per-side currents of the pair at 14 dBm and 125 C, from the design's metal budget (about 15 mA dc,
# 22 mA rms and 45 mA peak a side). The sides conduct in turn, so their dc adds in shared metal and
# their rms adds in quadrature.
SIDE_DC_MA = 15.0
SIDE_RMS_MA = 22.0

# Pieces below this share of the smallest derated limit are not matched to the layout
NEGLIGIBLE = 0.01


class BenchError(Exception):
    pass


def extract(out):
    """RC extraction through a copy of the configuration; returns the folder of Magic's own files and signoff's netlist."""
    try:
        config = tomllib.loads((ROOT / CONFIG).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {CONFIG}: {error}") from None
    library = config.get("library", {})
    if not library.get("layout") or not library.get("schematic"):
        raise BenchError(f"{CONFIG} names no layout or schematic")
    copy = out / "rc.toml"
    copy.write_text("\n".join([
        f"# {CONFIG} with resistance extracted, written by benches/power_stage_metal.py",
        f'include = "{config["include"]}"',
        f'name = "{CELL}_rc"',
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{library["layout"]}"',
        f'schematic = "{library["schematic"]}"',
        "[[cell]]",
        f'name = "{CELL}"',
        'parasitics = "rc"',
        ""]))
    netlists, logs = out / "rc", out / "rc_log"
    command = ["signoff", "extract", str(copy.relative_to(ROOT)), CELL, "--to", str(netlists), "--out", str(logs)]
    print(" ".join(command))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"signoff did not start: {error}") from None
    (out / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"signoff extract exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    magic, netlist = logs / "cells" / CELL / "rc", netlists / f"{CELL}.spice"
    for path in (netlist, *(magic / name for name in ("flat.spice", "flat.res.ext", "flat.gds", "extract.log"))):
        if not path.is_file() or not path.stat().st_size:
            raise BenchError(f"the RC extraction left no {path}")
    return magic, netlist


def label_nets(netlist):
    """{Magic's label node: net} from the names in signoff's netlist (NET__labelKx...)."""
    found = {}
    for net, label in re.findall(r"\b(\w+?)__(label\d+x)", netlist.read_text()):
        if found.setdefault(label, net) != net:
            raise BenchError(f"{label} stands for both {found[label]} and {net} in {netlist}")
    if not found:
        raise BenchError(f"{netlist} names no labelled node")
    return found


def magic_unit(log):
    match = re.search(r"(?m)^UNIT\s+([\d.eE+-]+)", log.read_text())
    if not match:
        raise BenchError(f"{log} gives no UNIT line")
    return float(match.group(1))


def terminals(network, nets):
    def net_of(node):
        return nets.get(node.split(".")[0])

    def port(net):
        labels = [label for label, name in nets.items() if name == net]
        if len(labels) != 1 or labels[0] not in network.index:
            raise BenchError(f"the port {net} has no labelled node in the resistor network")
        return labels[0]

    fingers = {side: {"source": [], "drain": [], "gate": []} for side in SIDES}
    heads = {side: [] for side in SIDES}
    for name, model, nodes in network.devices:
        if FINGER_MODEL in model:
            drain, gate, source = nodes[0], nodes[1], nodes[2]
            if net_of(drain) == GROUND:
                drain, source = source, drain
            side = next((side for side, (out, _, _) in SIDES.items() if net_of(drain) == out), None)
            if side is None or net_of(source) != GROUND or net_of(gate) != SIDES[side][1]:
                raise BenchError(f"finger {name} is not wired drain to out, source to {GROUND}, gate to its side's gate")
            for kind, node in (("source", source), ("drain", drain), ("gate", gate)):
                fingers[side][kind].append(node)
        elif GATE_RESISTOR_MODEL in model:
            for side, (_, gate, feed) in SIDES.items():
                ends = nodes[:2]
                if {net_of(end) for end in ends} == {gate, feed}:
                    heads[side] += [end for end in ends if net_of(end) == gate]
    for side in SIDES:
        if not fingers[side]["source"] or not heads[side]:
            raise BenchError(f"side {side} has {len(fingers[side]['source'])} fingers and {len(heads[side])} gate resistor heads")
    ports = {"source": {side: [port(GROUND)] for side in SIDES},
             "drain": {side: [port(SIDES[side][0])] for side in SIDES},
             "gate": heads}
    return fingers, ports


def same_circuit(network, simulated):
    """The RC network must hold the fingers of the netlist that the other benches simulate."""
    try:
        text = simulated.read_text()
    except OSError as error:
        raise BenchError(f"cannot read $SIGNOFF_NETLIST: {error}") from None
    there = len(re.findall(rf"(?m)^X\S*\s.*{FINGER_MODEL}", text))
    here = sum(FINGER_MODEL in model for _, model, _ in network.devices)
    if there != here:
        raise BenchError(f"the RC network holds {here} fingers and {simulated} {there}")


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    magic, netlist = extract(out)

    # Network, ports and fingers
    nets = label_nets(netlist)
    network = metal.read_spice(magic / "flat.spice")
    fingers, ports = terminals(network, nets)
    print(f"resistors = {len(network.ohms)}")
    print(f"signoff's reduced netlist holds {sum(line.startswith('Rw') for line in netlist.read_text().splitlines())} resistors")
    print("fingers: " + ", ".join(f"{len(fingers[side]['source'])} on side {side}" for side in SIDES))
    same_circuit(network, Path(os.environ["SIGNOFF_NETLIST"]))

    # Path resistance, each side alone with its whole current
    figures, unit = {}, {side: np.zeros(len(network.ohms)) for side in SIDES}
    for kind in ("source", "drain", "gate"):
        spans = {}
        for side in SIDES:
            voltage = metal.solve(network, fingers[side][kind], ports[kind][side])
            drops = np.array([voltage[network.node(node)] for node in fingers[side][kind]])
            spans[side] = drops
            print(f"{kind} path, side {side}: {drops.min():.4g} to {drops.max():.4g} Ohm by finger, mean {drops.mean():.4g} Ohm")
            if kind != "gate":
                unit[side] += metal.branch_currents(network, voltage)
        if kind == "gate":
            low = min(drops.min() for drops in spans.values())
            high = max(drops.max() for drops in spans.values())
            mean = np.mean(np.concatenate(list(spans.values())))
            figures |= {"gate_wiring_ohm_max": high, "gate_wiring_ohm_min": low, "gate_wiring_spread_pct": 100 * (high - low) / mean}
        else:
            side, value = metal.worst({side: drops.max() for side, drops in spans.items()})
            print(f"worst {kind} path on side {side}")
            figures[f"{kind}_ohm_max"] = value

    # Current in every piece at the operating currents
    dc = SIDE_DC_MA * (unit["p"] + unit["n"])
    rms = SIDE_RMS_MA * np.hypot(unit["p"], unit["n"])
    kit = metal.read_tech(os.path.expandvars(TECH))
    limits = metal.read_lef_limits(os.path.expandvars(LEF))
    factor = metal.derating()
    smallest = min(min(limit for limit in values[1:] if limit) * (values[0] if name in metal.METALS else 1)
                   for name, values in limits.items() if values[1] or values[2])
    busy = np.flatnonzero(np.maximum(abs(dc), rms) >= NEGLIGIBLE * smallest * factor)
    print(f"derating from {metal.LIMIT_TEMP_C:g} C to {metal.OPERATING_TEMP_C:g} C: {factor:.4f}")
    print(f"{len(busy)} pieces carry at least {NEGLIGIBLE * smallest * factor:.3g} mA and are matched to the layout")

    scale = magic_unit(magic / "extract.log")
    places = metal.read_locations(magic / "flat.res.ext")
    wanted = {gds for _, _, gds in [*metal.METALS.values(), *metal.VIAS.values()]}
    shapes = metal.read_gds(magic / "flat.gds", wanted)
    if not shapes:
        raise BenchError("the extracted GDS holds no metal")
    worst_piece, by_layer, unmatched = None, {}, []
    for piece in busy:
        ends = [network.names[network.first[piece]], network.names[network.second[piece]]]
        if any(end not in places for end in ends):
            raise BenchError(f"{ends} has no location in flat.res.ext")
        start, end = (np.array(places[name], float) * scale for name in ends)
        found = metal.readings(network.ohms[piece], start, end, shapes, kit, limits)
        if not found:
            unmatched.append(piece)
            continue
        judged = [(metal.ratio(name, size, dc[piece], rms[piece], limits, factor), name, size) for name, size in found]
        judged = [one for one in judged if one[0]]
        if not judged:
            continue
        (value, which), name, size = max(judged)
        if value > by_layer.get(name, (0,))[0]:
            by_layer[name] = (value, which, size, dc[piece], rms[piece])
        if worst_piece is None or value > worst_piece[0]:
            worst_piece = (value, which, name, size, dc[piece], rms[piece], ends)
    if worst_piece is None:
        raise BenchError("no piece that carries current was matched to a layer with a limit")
    for name, (value, which, size, dc_ma, rms_ma) in sorted(by_layer.items()):
        what = f"{size:.0f} cuts" if name in metal.VIAS else f"{size:.3f} um wide"
        print(f"{name}: ratio {value:.3f} ({which}), {what}, {dc_ma:.3g} mA dc, {rms_ma:.3g} mA rms")
    value, which, name, size, dc_ma, rms_ma, ends = worst_piece
    print(f"largest ratio in {name} ({which}) between {ends[0]} and {ends[1]}")
    share = max((max(abs(dc[piece]), rms[piece]) for piece in unmatched), default=0.0)
    print(f"{len(unmatched)} pieces match no metal or via of the kit's limits (diffusion, poly, well or li1 under its contacts), "
          f"the largest carrying {share:.3g} mA")

    figures |= {"density_ratio_max": value, "derating_factor": factor}
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, metal.MetalError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
