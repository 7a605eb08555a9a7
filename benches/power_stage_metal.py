"""Metal of the drawn power stage from an RC extraction: path resistances and current density against the kit's limits."""

import os
import re
import subprocess
import sys
import time
import tomllib
import json
from dataclasses import dataclass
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
# the drain resistor in place (idd_power_stage_ma 31.7 mA, signoff sim large_signal on the tuned
# drawing at 0bcd1dd). The rms is that of a half sine of the same dc, an upper bound for a pair that
# conducts over more than half a cycle. The sides conduct in turn, so their dc adds in shared metal
# and their rms adds in quadrature.
SIDE_DC_MA = 15.9
SIDE_RMS_MA = 24.9

# The layer shares of every path must add up to it within this
RESIDUAL_LIMIT_PCT = 1.0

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

    The gate path runs from the input label to the near heads of the drawn gate resistor (any poly
    resistor between the side's gate and input nets), and on from its far heads to the fingers. Where
    the fingers' gates lie on the input net itself, it runs from the input label alone."""
    def net_of(node):
        return nets.get(node.split(".")[0])

    def port(net):
        labels = [label for label, name in nets.items() if name == net]
        if len(labels) != 1 or labels[0] not in network.index:
            raise BenchError(f"the port {net} has no labelled node in the resistor network")
        return labels[0]

    fingers = {side: {"source": [], "drain": [], "gate": []} for side in SIDES}
    heads, near = {side: [] for side in SIDES}, {side: [] for side in SIDES}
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
                    near[side] += [end for end in ends if net_of(end) == feed]
    ports = {"source": {}, "drain": {}, "gate": {}, "near": near, "input": {}}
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
        ports["input"][side] = [port(feed)]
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


def scaled_parts(magic, out, network, factor=metal.SCALE_FACTOR):
    """Each resistor's parts by group of resistance lines, from one extraction a group with that group scaled.

    The runs share one Magic session, which reads the GDS once and selects each group's variant of the
    extract style in turn. Its nominal run must give back signoff's network."""
    tech = Path(os.path.expandvars(TECH))
    try:
        text = tech.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {tech}: {error}") from None
    grouped, runs = metal.grouped_tech(text, factor)
    folder = (out / "scaled").resolve()
    folder.mkdir(exist_ok=True)
    for stale in folder.glob("*.res.ext"):
        stale.unlink()
    (folder / "grouped.tech").write_text(grouped)
    script = ["crashbackups stop", "if {[catch {", "drc off", f"tech load {folder / 'grouped.tech'} -noprompt",
              f'gds read "{(magic / "flat.gds").resolve()}"', 'if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }',
              'load "flat"', "select top cell", "expand", "extract do local", "extresist simplify off", "port makeall",
              "extract no all", "extresist threshold 0", "extresist tolerance 1e-6"]
    for number, (style, _, _) in enumerate(runs):
        script += [f"extract style {style}", "extract all", "extresist all", f"file rename -force flat.res.ext run{number}.res.ext"]
    script += ['} problem]} { puts "Error: $problem" } else { puts "\nSCRIPT FINISHED" }', "quit -noprompt", ""]
    (folder / "extract.tcl").write_text("\n".join(script))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.expandvars(MAGICRC), str(folder / "extract.tcl")]
    began = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1200)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"magic did not run: {error}") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode or "SCRIPT FINISHED" not in done.stdout:
        raise BenchError(f"the scaled extractions failed, see {folder / 'magic.log'}")
    print(f"{len(runs) - 1} groups of resistance lines scaled in turn, one Magic session of {time.monotonic() - began:.0f} s")

    baseline = metal.read_res_ext(magic / "flat.res.ext")
    values = [metal.matched_values(network, baseline, metal.read_res_ext(folder / f"run{number}.res.ext"))
              for number in range(len(runs))]
    nominal = values.pop(0)
    moved = np.abs(nominal - network.ohms) > metal.ROUNDING_OHM + 1e-5 * network.ohms
    if moved.any():
        raise BenchError(f"the nominal run of the grouped technology file gives {moved.sum()} resistors other values than signoff's")
    names = [name for _, name, _ in runs[1:]]
    factors = [factor for _, _, factor in runs[1:]]
    print("groups and factors: " + ", ".join(f"{name} {factor:.4g}" for name, factor in zip(names, factors)))
    parts = metal.sensitivity_parts(network.ohms, np.array(values).T, factors)
    sheets = {metal.layer_name(types): value / 1000 for _, types, value in metal.resistance_lines(text)}
    return parts, names, sheets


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
    residual = metal.residual_pct(shares, found.mean)
    print(f"{kind} path, side {side}: effective {found.mean:.4g} Ohm, worst finger {found.worst:.4g} Ohm, "
          f"spread {found.spread_pct:.3g}%, shares {residual:+.3f}% off")
    for layer, ohms in stage_paths.ordered(shares):
        print(f"    {layer:18s} {ohms:.4g} Ohm ({100 * ohms / found.mean:.1f}%)")
    return residual


@dataclass
class GatePath:
    feed: metal.Path | None
    wiring: metal.Path
    lumped: float
    distributed: float
    shares: dict
    feed_shares: dict
    wiring_shares: dict

    @property
    def feed_ohm(self):
        return self.feed.mean if self.feed else 0.0

    @property
    def fingers(self):
        return self.wiring.drops - self.lumped + self.distributed

    @property
    def total(self):
        return self.feed_ohm + float(self.fingers.mean())

    @property
    def worst(self):
        return self.feed_ohm + float(self.fingers.max())

    @property
    def spread_pct(self):
        return float(100 * (self.fingers.max() - self.fingers.min()) / self.fingers.mean())


def gate_path(network, fingers, ports, side, parts, names, sheet, size, ends):
    """One side's gate from its input label to its fingers, less the drawn gate resistor's body.

    The part from the label to the resistor's near heads and the part from its far heads to the fingers
    are in series. Each finger's poly is counted once, as the distributed value: the poly that Magic
    lumps under half of each gate is split out of the wiring's shares and taken off."""
    width, length = size
    under = metal.under_gate(sheet, width, length)
    split, labels = metal.split_under_gate(parts, names, metal.touching(network, fingers), under)

    # The segments of a drawn resistor are equal and far larger than the wiring between their heads,
    # so each carries an equal share of the current.
    wiring = metal.shared_path(network, fingers, ports["gate"][side])
    wiring_shares = metal.shares(wiring.power, network.ohms, split, labels)
    lumped = wiring_shares.pop(metal.UNDER_GATE, 0.0)

    feed, feed_shares = None, {}
    if ports["near"][side]:
        feed = metal.path(network, ports["near"][side], ports["input"][side])
        feed_shares = metal.shares(feed.power, network.ohms, parts, names)
    shares = {layer: feed_shares.get(layer, 0.0) + wiring_shares.get(layer, 0.0) for layer in {*feed_shares, *wiring_shares}}
    distributed = metal.finger_poly(sheet, width, length, len(fingers), ends)
    return GatePath(feed, wiring, lumped, distributed, shares, feed_shares, wiring_shares)


def finger_piece_poly(network, fingers, parts, names):
    """Poly of every resistor that ends at a finger's gate terminal, from the scaled extractions."""
    columns = [line for line, name in enumerate(names) if name == "poly"]
    nodes = [node for side in SIDES for node in fingers[side]["gate"]]
    return parts[metal.touching(network, nodes)][:, columns].sum(axis=1)


def report_gate(side, gate, heads):
    print(f"gate path, side {side}: effective {gate.total:.4g} Ohm with the finger poly once, worst finger "
          f"{gate.worst:.4g} Ohm, spread {gate.spread_pct:.3g}% past the gate resistor")
    if gate.feed:
        print(f"    input label to the gate resistor's {heads} near heads  {gate.feed_ohm:.4g} Ohm, "
              f"shares {metal.residual_pct(gate.feed_shares, gate.feed_ohm):+.3f}% off")
    wiring = gate.wiring.mean - gate.lumped
    print(f"    {'far heads' if gate.feed else 'input label'} to the fingers in Magic's network  {gate.wiring.mean:.4g} Ohm, "
          f"worst finger {gate.wiring.worst:.4g} Ohm, shares {metal.residual_pct(gate.wiring_shares, wiring):+.3f}% off")
    print(f"    less the under-gate poly lumped in its finger pieces  {gate.lumped:.4g} Ohm")
    print(f"    plus the finger poly, distributed  {gate.distributed:.4g} Ohm")
    network_total = gate.total - gate.distributed
    residual = metal.residual_pct(gate.shares, network_total)
    print(f"    shares of the network's part {network_total:.4g} Ohm, {residual:+.3f}% off")
    print(f"    {'':18s} {'feed':>10s} {'wiring':>10s} {'path':>10s}")
    for layer, ohms in stage_paths.ordered(gate.shares):
        print(f"    {layer:18s} {gate.feed_shares.get(layer, 0.0):10.4g} {gate.wiring_shares.get(layer, 0.0):10.4g} {ohms:10.4g} Ohm "
              f"({100 * ohms / network_total:.1f}% of the network's part)")
    return residual


def size_text(reading):
    return f"{reading.size:.0f} cuts" if reading.layer in metal.VIAS else f"{reading.size:.3f} um wide"


def describe(reading):
    return f"{reading.layer} {reading.ohms:.4g} Ohm as {size_text(reading)}, ratio {reading.ratio:.3f} ({reading.limit})"


def densities(network, unit, magic, parts, names):
    """Largest ratio of current density to the derated limit over the layer parts matched to the layout."""
    dc = SIDE_DC_MA * (unit["p"] + unit["n"])
    rms = SIDE_RMS_MA * np.hypot(unit["p"], unit["n"])
    kit = metal.read_tech(os.path.expandvars(TECH))
    limits = metal.read_lef_limits(os.path.expandvars(LEF))
    factor = metal.derating()
    smallest = min(min(limit for limit in values[1:] if limit) * (values[0] if name in metal.METALS else 1)
                   for name, values in limits.items() if values[1] or values[2])
    busy = np.flatnonzero(np.maximum(abs(dc), rms) >= NEGLIGIBLE * smallest * factor)
    print(f"derating from {metal.LIMIT_TEMP_C:g} C to {metal.OPERATING_TEMP_C:g} C: {factor:.4f}")
    print(f"{len(busy)} pieces carry at least {NEGLIGIBLE * smallest * factor:.3g} mA and are matched to the layout by their layer parts")

    scale = magic_unit(magic / "extract.log")
    places = metal.read_locations(magic / "flat.res.ext")
    wanted = {gds for _, _, gds in [*metal.METALS.values(), *metal.VIAS.values()]}
    shapes = metal.read_gds(magic / "flat.gds", wanted)
    if not shapes:
        raise BenchError("the extracted GDS holds no metal")
    drawing = metal.Drawing(shapes)
    worst_piece, by_layer, unread, unlimited, several = None, {}, [], [], 0
    for piece in busy:
        ends = [network.names[network.first[piece]], network.names[network.second[piece]]]
        if any(end not in places for end in ends):
            raise BenchError(f"{ends} has no location in flat.res.ext")
        start, end = (np.array(places[name], float) * scale for name in ends)
        judged = metal.judge(network.ohms[piece], parts[piece], names, start, end, drawing, kit, limits, dc[piece], rms[piece], factor)
        several += len(judged.parts) > 1
        unread += [(piece, *one) for one in judged.unread]
        if not judged.read and not judged.unread:
            unlimited.append(piece)
        for reading in judged.read:
            if reading.ratio > by_layer.get(reading.layer, (0,))[0]:
                by_layer[reading.layer] = (reading.ratio, reading, dc[piece], rms[piece])
        top = judged.worst
        if top and (worst_piece is None or top.ratio > worst_piece[0]):
            worst_piece = (top.ratio, piece, ends, judged)
    if worst_piece is None:
        raise BenchError("no piece that carries current was matched to a layer with a limit")
    print(f"{several} of them hold parts in several groups and are judged by each part in a layer with a limit")
    for name, (value, reading, dc_ma, rms_ma) in sorted(by_layer.items()):
        print(f"{name}: ratio {value:.3f} ({reading.limit}), {size_text(reading)} from {reading.ohms:.4g} Ohm, "
              f"{dc_ma:.3g} mA dc, {rms_ma:.3g} mA rms")
    value, piece, ends, judged = worst_piece
    start, end = (np.array(places[name], float) * scale for name in ends)
    print(f"largest ratio in {judged.worst.layer} between {ends[0]} ({start[0]:.3f}, {start[1]:.3f}) and "
          f"{ends[1]} ({end[0]:.3f}, {end[1]:.3f}) um, "
          f"{network.ohms[piece]:.4g} Ohm, {dc[piece]:.3g} mA dc, {rms[piece]:.3g} mA rms")
    print("    parts: " + ", ".join(f"{group} {ohms:.4g} Ohm" for group, ohms in judged.parts))
    for reading in judged.read:
        print(f"    {describe(reading)}")

    share = max((max(abs(dc[piece]), rms[piece]) for piece in unlimited), default=0.0)
    print(f"{len(unlimited)} pieces lie in layers without a limit in the kit (diffusion, poly, well, li1 and their contacts), "
          f"the largest carrying {share:.3g} mA")
    if unread:
        print(f"{len(unread)} parts in layers with a limit match no drawn shape (a plate or a part that strays from its "
              f"layer's value), so their density is not known; at one cut or the minimum width they would read:")
        for layer in sorted({one[1] or "" for one in unread}):
            held = [one for one in unread if (one[1] or "") == layer]
            piece, _, ohms, reach = max(held, key=lambda one: -1.0 if one[3] is None else one[3])
            ends = [network.names[network.first[piece]], network.names[network.second[piece]]]
            print(f"    {layer or 'unknown layer'}: {len(held)} parts, at most "
                  f"{'no limit' if reach is None else f'{reach:.3g}'} for {ohms:.4g} Ohm of the {network.ohms[piece]:.4g} Ohm "
                  f"piece between {ends[0]} and {ends[1]}, {dc[piece]:.3g} mA dc, {rms[piece]:.3g} mA rms")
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

    # Each resistor's sensitivity to each group of layers
    parts, names, sheets = scaled_parts(magic, out, network)
    own = np.abs(parts.sum(axis=1) - network.ohms) / network.ohms
    print(f"resistors whose parts miss their value by more than 1%: {np.sum(own > 0.01)}, "
          f"largest miss {100 * own.max():.3g}%")

    # Effective paths, each side alone with its whole current
    record = {"layout": layout_name(), "paths": {}, "finger_poly_ohm": None}
    means, unit = {}, {side: np.zeros(len(network.ohms)) for side in SIDES}
    figures, residuals = {}, {}
    for kind in ("source", "drain"):
        found = {}
        for side in SIDES:
            found[side] = metal.path(network, fingers[side][kind], ports[kind][side])
            shares = metal.shares(found[side].power, network.ohms, parts, names)
            residuals[kind, side] = report(kind, side, found[side], shares)
            record["paths"].setdefault(kind, {})[side] = {
                "effective_ohm": found[side].mean, "worst_finger_ohm": found[side].worst,
                "spread_pct": found[side].spread_pct, "layers_ohm": found[side].mean, "shares": shares}
            voltage = metal.solve(network, fingers[side][kind], ports[kind][side])
            unit[side] += metal.branch_currents(network, voltage)
        means[kind] = {side: found[side].mean for side in SIDES}
        side, value = metal.worst(means[kind])
        print(f"worse {kind} side: {side}")
        figures[f"{kind}_ohm"] = value
        figures[f"{kind}_worst_ohm"] = max(found[side].worst for side in SIDES)
        figures[f"{kind}_spread_pct"] = max(found[side].spread_pct for side in SIDES)

    # Gate, from the input label to the fingers with their poly counted once
    size = finger_size(magic / "flat.spice", fingers)
    counts = {len(fingers[side]["gate"]) for side in SIDES}
    if len(counts) != 1:
        raise BenchError(f"the sides have {sorted(counts)} fingers")
    ends = contact_ends()
    under = metal.under_gate(sheets["poly"], *size)
    held = finger_piece_poly(network, fingers, parts, names)
    print(f"under-gate poly in Magic's finger pieces: {sheets['poly']:g} Ohm a square (technology file) over W / 2 = "
          f"{size[0] / 2:g} um by L = {size[1]:g} um, {under:.4g} Ohm a finger; the pieces hold {min(held):.4g} to "
          f"{max(held):.4g} Ohm of poly each")
    near = {node for side in SIDES for node in ports["near"][side]}
    if any("res_high_po" in model and near & set(nodes) for _, model, nodes in network.devices):
        print("note: the kit's res_high_po model carries its own head resistance, so the heads' contacts of a drawn "
              "res_high_po gate resistor are counted again in the parts below")
    gates = {side: gate_path(network, fingers[side]["gate"], ports, side, parts, names, sheets["poly"], size, ends)
             for side in SIDES}
    for side, gate in gates.items():
        residuals["gate", side] = report_gate(side, gate, len(ports["near"][side]))
        record["paths"].setdefault("gate", {})[side] = {
            "effective_ohm": gate.total, "worst_finger_ohm": gate.worst, "spread_pct": gate.spread_pct,
            "feed_ohm": gate.feed_ohm, "wiring_ohm": gate.wiring.mean, "lumped_poly_ohm": gate.lumped,
            "layers_ohm": gate.total - gate.distributed, "shares": gate.shares,
            "feed_shares": gate.feed_shares, "wiring_shares": gate.wiring_shares}
    means["gate"] = {side: gate.total for side, gate in gates.items()}
    side, value = metal.worst(means["gate"])
    print(f"worse gate side: {side}")
    poly = gates[side].distributed
    print(f"finger poly, {size[0]:g} um by {size[1]:g} um contacted at {ends} end(s): {gates[side].lumped:.4g} Ohm a side "
          f"as Magic's network lumps it, {poly:.4g} Ohm a side distributed")
    record["finger_poly_ohm"] = poly
    figures["gate_ohm"] = value
    figures["gate_feed_ohm"] = max(gate.feed_ohm for gate in gates.values())
    figures["gate_wiring_ohm"] = max(gate.wiring.mean for gate in gates.values())
    figures["gate_lumped_poly_ohm"] = max(gate.lumped for gate in gates.values())
    figures["finger_poly_ohm"] = poly
    figures["gate_worst_ohm"] = max(gate.worst for gate in gates.values())
    figures["gate_spread_pct"] = max(gate.spread_pct for gate in gates.values())
    furthest = max(residuals, key=lambda key: abs(residuals[key]))
    figures["shares_residual_pct"] = residuals[furthest]
    print(f"largest share residual: {furthest[0]} path, side {furthest[1]}")

    # Current density at the operating currents
    figures["density_ratio_max"], figures["derating_factor"] = densities(network, unit, magic, parts, names)

    # pa_core's values beside the bench's
    header = stage_paths.at_reference_temp(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    core = stage_paths.core_values(header)
    deviation = deviations(means, core)
    figures["core_deviation_max_pct"] = max(deviation.values())
    figures["core_deviation_min_pct"] = min(deviation.values())

    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    (out / SHARES_JSON).unlink(missing_ok=True)
    if abs(figures["shares_residual_pct"]) > RESIDUAL_LIMIT_PCT:
        raise BenchError(f"the layer shares of the {furthest[0]} path, side {furthest[1]}, miss it by "
                         f"{residuals[furthest]:+.3f}%, beyond {RESIDUAL_LIMIT_PCT:g}%")
    (out / SHARES_JSON).write_text(json.dumps(record, indent=1) + "\n")
    print(f"layer shares in {out / SHARES_JSON}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, metal.MetalError, stage_paths.PathsError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
