"""Metal of the drawn power stage from an RC extraction: path resistances and current density against the kit's limits."""

import os
import re
import subprocess
import sys
import tomllib
import json
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pirouette_pa import metal, stage_paths  # noqa: E402

CONFIG = "signoff/pa_power_stage.toml"
CELL = "pa_power_stage"
GROUND = "vss"
SIDES = {"p": ("out_p", "gate_p", "in_p"), "n": ("out_n", "gate_n", "in_n")}
FINGER_MODEL = "nfet_g5v0d10v5"
GATE_RESISTOR_MODELS = ("res_high_po", "res_generic_po")
TECH = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
LAYOUT_SCRIPT = "layout/pa_power_stage.tcl"
SHARES_JSON = "metal_shares.json"
LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Per-side currents of the pair at 14 dBm from the large-signal run at ss_hot with vdd at 2.75 V and
# the drain resistor in place. The sides conduct in turn, so their dc adds in shared metal and their
# rms adds in quadrature.
SIDE_DC_MA = 16.0
SIDE_RMS_MA = 23.5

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
    """Finger nodes by side and path, and each path's port nodes.

    The gate path starts at the heads of the drawn gate resistor (any poly resistor between the side's gate
    and input nets), or at the input label where the fingers' gates lie on the input net itself."""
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
            if side is None or net_of(source) != GROUND or net_of(gate) not in SIDES[side][1:]:
                raise BenchError(f"finger {name} is not wired drain to out, source to {GROUND}, gate to its side's gate or input")
            for kind, node in (("source", source), ("drain", drain), ("gate", gate)):
                fingers[side][kind].append(node)
        elif any(resistor in model for resistor in GATE_RESISTOR_MODELS):
            for side, (_, gate, feed) in SIDES.items():
                ends = nodes[:2]
                if {net_of(end) for end in ends} == {gate, feed}:
                    heads[side] += [end for end in ends if net_of(end) == gate]
    ports = {"source": {}, "drain": {}, "gate": {}}
    for side, (out, gate, feed) in SIDES.items():
        if not fingers[side]["source"]:
            raise BenchError(f"side {side} has no finger")
        on_feed = {net_of(node) == feed for node in fingers[side]["gate"]}
        if on_feed == {True}:
            if heads[side]:
                raise BenchError(f"side {side} has its fingers on {feed} and a gate resistor as well")
            heads[side] = [port(feed)]
        elif on_feed != {False} or not heads[side]:
            raise BenchError(f"side {side} has {len(heads[side])} gate resistor heads for fingers on {sorted(map(str, on_feed))}")
        ports["source"][side] = [port(GROUND)]
        ports["drain"][side] = [port(out)]
        ports["gate"][side] = heads[side]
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


def labelled_parts(magic, out, network):
    """Each resistor's parts on each resistance line of the technology file, from labelled extractions."""
    tech = Path(os.path.expandvars(TECH))
    try:
        text, script = tech.read_text(), (magic / "extract.tcl").read_text()
    except OSError as error:
        raise BenchError(f"cannot read the extraction's inputs: {error}") from None
    lines = metal.resistance_lines(text)
    factors = metal.label_factors(len(lines))
    baseline = metal.read_res_ext(magic / "flat.res.ext")
    if "\ngds read " not in script:
        raise BenchError(f"{magic / 'extract.tcl'} reads no GDS")
    values = []
    for run, row in enumerate(factors):
        folder = (out / f"labelled{run}").resolve()
        folder.mkdir(exist_ok=True)
        (folder / "labelled.tech").write_text(metal.labelled_tech(text, row))
        (folder / "extract.tcl").write_text(script.replace("\ngds read ", f"\ntech load {folder / 'labelled.tech'} -noprompt\ngds read ", 1))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(MAGICRC), str(folder / "extract.tcl")]
        try:
            done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"magic did not run: {error}") from None
        (folder / "magic.log").write_text(done.stdout + done.stderr)
        if done.returncode or "SCRIPT FINISHED" not in done.stdout:
            raise BenchError(f"the labelled extraction {run} failed, see {folder / 'magic.log'}")
        values.append(metal.labelled_values(network, baseline, metal.read_res_ext(folder / "flat.res.ext")))
    names = [metal.layer_name(types) for _, types, _ in lines]
    mixable = [line for line, name in enumerate(names) if not name.startswith("other")]
    parts = metal.decompose(network.ohms, np.array(values).T, factors, mixable)
    return parts, names, {metal.layer_name(types): value / 1000 for _, types, value in lines}


def network_of(magic):
    """Resistors of Magic's .res.ext, at its full precision, with the devices of its netlist."""
    devices = metal.read_spice(magic / "flat.spice")
    _, _, pieces = metal.read_res_ext(magic / "flat.res.ext")
    if len(pieces) != len(devices.ohms):
        raise BenchError(f"flat.res.ext holds {len(pieces)} resistors and flat.spice {len(devices.ohms)}")
    if any(not ohms > 0 for _, _, ohms in pieces):
        raise BenchError("flat.res.ext holds a resistor that is not positive")
    names = sorted({name for first, second, _ in pieces for name in (first, second)})
    index = {name: n for n, name in enumerate(names)}
    return metal.Network(names, np.array([index[one[0]] for one in pieces]), np.array([index[one[1]] for one in pieces]),
                         np.array([one[2] for one in pieces]), devices.devices)


def finger_size(spice, fingers):
    """(W, L) in um shared by every finger of the extracted netlist."""
    sizes = set()
    for line in spice.read_text().splitlines():
        if line.startswith("X") and FINGER_MODEL in line:
            width, length = re.search(r"\bw=(\S+)", line), re.search(r"\bl=(\S+)", line)
            if not width or not length:
                raise BenchError(f"a finger without its size: {line}")
            sizes.add((float(width.group(1)), float(length.group(1))))
    if len(sizes) != 1:
        raise BenchError(f"the fingers come in {len(sizes)} sizes: {sorted(sizes)}")
    return sizes.pop()


def contact_ends():
    """Ends at which each finger's gate is contacted, from the layout script (one where it does not say)."""
    text = (ROOT / LAYOUT_SCRIPT).read_text()
    match = re.search(r"(?m)^\s*set\s+gate_contact_ends\s+(\S+)", text)
    if not match:
        print(f"note: {LAYOUT_SCRIPT} sets no gate_contact_ends, so the fingers are taken as contacted at one end")
        return 1
    if match.group(1) not in ("1", "2"):
        raise BenchError(f"{LAYOUT_SCRIPT} sets gate_contact_ends to {match.group(1)}")
    return int(match.group(1))


def layout_name():
    done = subprocess.run(["git", "log", "-1", "--format=%h", "--", LAYOUT_SCRIPT], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", LAYOUT_SCRIPT], cwd=ROOT, capture_output=True, text=True)
    commit = done.stdout.strip() or "an uncommitted script"
    return f"{LAYOUT_SCRIPT} at {commit}{' with local changes' if dirty.stdout.strip() else ''}"


def report(kind, side, found, shares):
    print(f"{kind} path, side {side}: effective {found.mean:.4g} Ohm, worst finger {found.worst:.4g} Ohm, "
          f"spread {found.spread_pct:.3g}%")
    for layer, ohms in stage_paths.ordered(shares):
        print(f"    {layer:18s} {ohms:.4g} Ohm ({100 * ohms / found.mean:.1f}%)")
    total = sum(shares.values())
    if abs(total - found.mean) > 1e-9 + 1e-6 * found.mean:
        raise BenchError(f"the {kind} shares of side {side} add up to {total:.6g} Ohm, not {found.mean:.6g} Ohm")


def densities(network, unit, magic):
    """Largest ratio of current density to the derated limit over the pieces matched to the layout."""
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
    return value, factor


def deviations(bench, core):
    """(core - bench) / bench in percent for every path and side."""
    out = {}
    for kind, sides in bench.items():
        for side, value in sides.items():
            out[kind, side] = 100 * (core[kind] - value) / value
            print(f"{kind} path, side {side}: pa_core {core[kind]:.4g} Ohm, bench {value:.4g} Ohm, {out[kind, side]:+.2f}%")
    return out


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    out = Path(os.environ["SIGNOFF_DIR"]).resolve()
    out.mkdir(parents=True, exist_ok=True)
    magic, netlist = extract(out)

    # Network, ports and fingers
    nets = label_nets(netlist)
    network = network_of(magic)
    fingers, ports = terminals(network, nets)
    print(f"resistors = {len(network.ohms)}")
    print("fingers: " + ", ".join(f"{len(fingers[side]['source'])} on side {side}" for side in SIDES))
    same_circuit(network, Path(os.environ["SIGNOFF_NETLIST"]))

    # Layer of every resistor
    parts, names, sheets = labelled_parts(magic, out, network)
    unclassified = np.flatnonzero(parts.sum(axis=1) == 0)
    print(f"{len(network.ohms) - len(unclassified)} resistors split over the technology file's layers, "
          f"{len(unclassified)} unclassified ({network.ohms[unclassified].sum():.4g} Ohm in all)")

    # Effective paths, each side alone with its whole current
    record = {"layout": layout_name(), "paths": {}, "finger_poly_ohm": None}
    means, unit = {}, {side: np.zeros(len(network.ohms)) for side in SIDES}
    figures = {}
    for kind in ("source", "drain", "gate"):
        found = {}
        for side in SIDES:
            found[side] = metal.path(network, fingers[side][kind], ports[kind][side])
            shares = metal.shares(found[side].power, parts, names)
            report(kind, side, found[side], shares)
            record["paths"].setdefault(kind, {})[side] = {
                "effective_ohm": found[side].mean, "worst_finger_ohm": found[side].worst,
                "spread_pct": found[side].spread_pct, "shares": shares}
            if kind != "gate":
                voltage = metal.solve(network, fingers[side][kind], ports[kind][side])
                unit[side] += metal.branch_currents(network, voltage)
        means[kind] = {side: found[side].mean for side in SIDES}
        side, value = metal.worst(means[kind])
        print(f"worse {kind} side: {side}")
        prefix = "gate_wiring" if kind == "gate" else kind
        figures[f"{prefix}_ohm"] = value
        figures[f"{prefix}_worst_ohm"] = max(found[side].worst for side in SIDES)
        figures[f"{'gate' if kind == 'gate' else kind}_spread_pct"] = max(found[side].spread_pct for side in SIDES)

    # Finger poly, booked by hand
    width, length = finger_size(magic / "flat.spice", fingers)
    counts = {len(fingers[side]["gate"]) for side in SIDES}
    if len(counts) != 1:
        raise BenchError(f"the sides have {sorted(counts)} fingers")
    ends = contact_ends()
    poly = metal.finger_poly(sheets["poly"], width, length, counts.pop(), ends)
    print(f"finger poly: {sheets['poly']:g} Ohm a square, W {width:g} um, L {length:g} um, contacted at {ends} end(s): {poly:.4g} Ohm a side")
    record["finger_poly_ohm"] = poly
    figures["finger_poly_ohm"] = poly
    figures["gate_ohm"] = figures["gate_wiring_ohm"] + poly

    # Current density at the operating currents
    figures["density_ratio_max"], figures["derating_factor"] = densities(network, unit, magic)

    # pa_core's values beside the bench's
    header = stage_paths.at_reference_temp(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    core = stage_paths.core_values(header)
    bench = {"source": means["source"], "drain": means["drain"],
             "gate": {side: value + poly for side, value in means["gate"].items()}}
    deviation = deviations(bench, core)
    figures["core_deviation_max_pct"] = max(deviation.values())
    figures["core_deviation_min_pct"] = min(deviation.values())

    (out / SHARES_JSON).write_text(json.dumps(record, indent=1) + "\n")
    print(f"layer shares in {out / SHARES_JSON}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, metal.MetalError, stage_paths.PathsError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
