"""Where the drive goes: the power stage's input power split by branch, from copies of its passives."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .records import RecordError

CELL = "pa_power_stage"
GROUND = "vss"
NEUTRALIZATION_NETS = ("cap_top_p", "cap_top_n")
SIDES = (("in_p", "gate_p"), ("in_n", "gate_n"))
GATES = tuple(gate for _, gate in SIDES)
DRAINS = ("out_p", "out_n")
OPTIONAL_BRANCHES = ("series", "drain_shunt")
INPUT_BRANCHES = ("series", "gate_to_gate", "neutralization")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    line: str

    @property
    def resistor(self):
        return self.name[0].lower() == "r" or "__res_" in self.model.lower()


@dataclass
class Cell:
    ports: list
    instances: list
    params: list


@dataclass
class Branch:
    name: str
    instances: list
    counted: tuple

    @property
    def nets(self):
        return sorted({net for instance in self.instances for net in instance.nets})


TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = re.split(r"[$;]", raw)[0].rstrip() if raw.lstrip()[:1] != "*" else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise RecordError("netlist starts with a continuation line")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def _instance(line):
    fields = line.split()
    name = fields[0]
    kind = name[0].lower()
    if kind in TERMINALS:
        count = TERMINALS[kind]
        if len(fields) < count + 2:
            raise RecordError(f"element {name} is cut short: {line!r}")
        return Instance(name, fields[1:count + 1], fields[count + 1], line)
    if kind == "x":
        positional = []
        for field in fields[1:]:
            if "=" in field:
                break
            positional.append(field)
        if len(positional) < 2:
            raise RecordError(f"instance {name} has no nets: {line!r}")
        return Instance(name, positional[:-1], positional[-1], line)
    raise RecordError(f"element {name} of {CELL} is of a kind the drive budget does not book")


def read_cell(path, cell=CELL):
    """Ports, instances and parameter lines of one subcircuit of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such netlist")
    ports = None
    instances, params = [], []
    for line in _lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ends":
            break
        if keyword == ".param":
            params.append(line)
        elif keyword.startswith("."):
            raise RecordError(f"{path}: {words[0]} inside {cell}")
        else:
            instances.append(_instance(line))
    else:
        raise RecordError(f"{path}: no complete subcircuit {cell}")
    if not instances:
        raise RecordError(f"{path}: {cell} is empty")
    return Cell(ports, instances, params)


def ground_port(cell):
    if GROUND not in cell.ports:
        raise RecordError(f"{CELL} has no port {GROUND}")
    return GROUND


def branches(cell):
    """Series gate resistance, gate-to-gate resistance, neutralization and drain shunt branches.

    Every resistor of the stage must fall in one of them, so that no loss is
    left in the devices' share unnoticed. Only what touches a gate takes
    input power, so the neutralization branch's copy holds its capacitors,
    and the resistor between cap_top and the drain is fed from the drain.
    The drain shunt takes output power, not drive. A stage whose gate wiring
    and finger poly give all its series resistance has no drawn series
    resistor, and one without a drain shunt has none of that branch.
    """
    ground = ground_port(cell)
    series, across, neutralization, shunt = [], [], [], []
    for instance in cell.instances:
        nets = set(instance.nets) - {ground}
        if instance.resistor and any(nets == {port, gate} for port, gate in SIDES):
            series.append(instance)
        elif instance.resistor and nets == set(GATES):
            across.append(instance)
        elif instance.resistor and nets == set(DRAINS):
            shunt.append(instance)
        elif nets & set(NEUTRALIZATION_NETS) and nets & set(GATES):
            neutralization.append(instance)
        elif instance.resistor and not (len(nets) == 2 and nets & set(NEUTRALIZATION_NETS)
                                        and nets & set(DRAINS)):
            raise RecordError(f"resistor {instance.name} of {CELL} between {' and '.join(instance.nets)}"
                              " belongs to no branch of the drive budget")

    found = [Branch("series", series, tuple(net for side in SIDES for net in side)),
             Branch("gate_to_gate", across, GATES),
             Branch("neutralization", neutralization, GATES),
             Branch("drain_shunt", shunt, DRAINS)]
    for branch in found:
        if not branch.instances and branch.name not in OPTIONAL_BRANCHES:
            raise RecordError(f"{CELL} has no {branch.name} branch")
    for net in NEUTRALIZATION_NETS:
        if not any(net in instance.nets for instance in neutralization):
            raise RecordError(f"{CELL} has no neutralization capacitor on {net}")
    return found


@dataclass
class Probes:
    """Deck text of the branch copies, and for each branch its (voltage, current) vector pairs."""
    text: str
    pairs: dict

    @property
    def vectors(self):
        return [name for pairs in self.pairs.values() for pair in pairs for name in pair]


def probes(cell, node_of, ground):
    """Copies of each branch beside the stage, every net driven from the real node.

    Each copy sees exactly the voltages of the stage's own branch, with the
    kit's model at the corner and temperature of the run, so the current into
    it at a net is the branch's own current there (no resistance is assumed).
    node_of maps a net of the stage to its node in the deck. With mismatch
    samples a copy draws its own, so the split is a nominal one.
    """
    ground_net = ground_port(cell)
    lines, pairs = [], {}
    for branch in branches(cell):
        if not branch.instances:
            pairs[branch.name] = []
            continue
        nets = [net for net in branch.nets if net != ground_net]
        subckt = f"budget_{branch.name}"
        lines.append(f".subckt {subckt} {' '.join(nets)} {ground_net}")
        lines += cell.params
        lines += [instance.line for instance in branch.instances]
        lines.append(f".ends {subckt}")

        nodes = []
        for net in nets:
            node = f"budget_{branch.name}_{net}"
            lines.append(f"ebudget_{branch.name}_{net} {node} 0 {node_of(net)} 0 1")
            nodes.append(node)
        lines.append(f"xbudget_{branch.name} {' '.join(nodes)} {ground} {subckt}")
        pairs[branch.name] = [(f"v({node_of(net)})", f"i(ebudget_{branch.name}_{net})")
                              for net in branch.counted]
        lines.append("")
    return Probes("\n".join(lines), pairs)


def tone_power(window, volts, amperes, harmonic=1):
    """Power at one harmonic flowing with the current: Re(V conj(I)) / 2."""
    voltage = window.phasor(volts, harmonic)
    current = window.phasor(amperes, harmonic)
    return 0.5 * float(np.real(voltage * np.conj(current)))


def branch_power(window, traces, pairs):
    """Power at the tone into a branch copy, summed over its counted nets.

    ngspice gives a controlled source's current into its positive node, so
    the current into the copy is its negative.
    """
    return sum(-tone_power(window, traces[volts], traces[amperes]) for volts, amperes in pairs)


def harmonic_dbc(window, trace, harmonic):
    fundamental = abs(window.phasor(trace))
    if not fundamental > 0:
        raise RecordError("no fundamental to refer the harmonics to")
    level = abs(window.phasor(trace, harmonic))
    return 20 * math.log10(level / fundamental) if level > 0 else -math.inf


def node_of_stage(cell, ports, instance_path):
    """Net of the stage to its node in the deck: ports through the given map, the rest inside."""
    missing = [port for port in cell.ports if port != GROUND and port not in ports]
    if missing:
        raise RecordError(f"{CELL} port {', '.join(missing)} has no node in the bench")

    def node_of(net):
        return ports[net] if net in cell.ports else f"{instance_path}.{net}"
    return node_of
