"""Path resistance and current density of a drawn stage's metal, from Magic's unreduced RC network.

We solve the resistor network for equal current at every finger of one side, with the port held at
0 V, and read both the drop to each finger and the current in each resistor. Magic writes no layer or
width for its resistors, so each piece that carries current is matched against the GDS: a via is a
resistor whose value is the cut's resistance over a whole number of cuts with that cut drawn there,
and a metal piece is one whose width, from its resistance, length and the layer's sheet value, fits
the shape under it. Where more than one reading fits, the one nearest its limit is kept.
"""

import itertools
import math
import re
import struct
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

# Kit names of each conductor: Magic's resist class or contact, the tech LEF's layer, GDS layer/datatype
METALS = {
    "li1": ("allli", "li1", (67, 20)),
    "met1": ("allm1", "met1", (68, 20)),
    "met2": ("allm2", "met2", (69, 20)),
    "met3": ("allm3", "met3", (70, 20)),
    "met4": ("allm4", "met4", (71, 20)),
    "met5": ("allm5", "met5", (72, 20)),
}
VIAS = {
    "mcon": ("mcon", "mcon", (67, 44)),
    "via1": ("m2c", "via", (68, 44)),
    "via2": ("m3c", "via2", (69, 44)),
    "via3": ("via3", "via3", (70, 44)),
    "via4": ("via4", "via4", (71, 44)),
}

# Black's equation with n = 2 and Ea = 0.9 eV (aluminium): equal lifetime at 125 C needs the 90 C
# current density times exp(Ea / (n k) (1 / T125 - 1 / T90)). The kit gives its limits at 90 C only.
# The rms limits are derated by the same factor, which is conservative for self-heating.
BLACK_EXPONENT = 2.0
ACTIVATION_EV = 0.9
BOLTZMANN_EV = 8.617333e-5
LIMIT_TEMP_C = 90.0
OPERATING_TEMP_C = 125.0

# Magic writes resistances rounded to 1 mOhm
ROUNDING_OHM = 6e-4
WIDTH_TOLERANCE = 0.05
VIA_SEARCH_UM = 1.0


class MetalError(Exception):
    pass


def derating():
    hot, limit = OPERATING_TEMP_C + 273.15, LIMIT_TEMP_C + 273.15
    return math.exp(ACTIVATION_EV / (BLACK_EXPONENT * BOLTZMANN_EV) * (1 / hot - 1 / limit))


@dataclass
class Network:
    names: list
    first: np.ndarray
    second: np.ndarray
    ohms: np.ndarray
    devices: list = field(default_factory=list)

    def __post_init__(self):
        self.index = {name: n for n, name in enumerate(self.names)}

    def node(self, name):
        if name not in self.index:
            raise MetalError(f"node {name} is not in the resistor network")
        return self.index[name]


def _number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[munpfkg])?", word.lower())
    if not match:
        raise MetalError(f"cannot read the value {word}")
    scale = {"meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_spice(path):
    """Resistors and X devices of a flat SPICE netlist, as written by Magic."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    pieces, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        letter = words[0][0].upper()
        if letter == "R":
            if len(words) < 4:
                raise MetalError(f"{path}:{number}: resistor without a value: {line}")
            ohms = _number(words[3])
            if not ohms > 0:
                raise MetalError(f"{path}:{number}: resistor of {words[3]} Ohm")
            pieces.append((words[1], words[2], ohms))
        elif letter == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MetalError(f"{path}:{number}: device without a model: {line}")
            devices.append((words[0], nodes[-1], nodes[:-1]))
        elif letter != "C":
            raise MetalError(f"{path}:{number}: unexpected line: {line}")
    if not pieces:
        raise MetalError(f"{path} holds no resistor")
    names = sorted({name for first, second, _ in pieces for name in (first, second)})
    index = {name: n for n, name in enumerate(names)}
    return Network(names, np.array([index[one[0]] for one in pieces]), np.array([index[one[1]] for one in pieces]),
                   np.array([one[2] for one in pieces]), devices)


def read_locations(path):
    """Node locations of Magic's .res.ext, in its own units."""
    places = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    for line in lines:
        if line.startswith("rnode "):
            words = line.split()
            try:
                places[words[1].strip('"')] = (int(words[4]), int(words[5]))
            except (IndexError, ValueError):
                raise MetalError(f"{path}: cannot read '{line}'") from None
    if not places:
        raise MetalError(f"{path} holds no rnode")
    return places


# Solving

def _conductance(network):
    size, siemens = len(network.names), 1 / network.ohms
    rows = np.concatenate([network.first, network.second, network.first, network.second])
    cols = np.concatenate([network.first, network.second, network.second, network.first])
    return scipy.sparse.csr_matrix((np.concatenate([siemens, siemens, -siemens, -siemens]), (rows, cols)), shape=(size, size))


def solve(network, fingers, ports, amps=1.0):
    """Node voltages with amps shared equally by the finger nodes and every port node at 0 V."""
    if not fingers:
        raise MetalError("no finger to inject current into")
    if not ports:
        raise MetalError("no port node")
    fed, held = [network.node(name) for name in fingers], sorted({network.node(name) for name in ports})
    matrix = _conductance(network)
    _, group = scipy.sparse.csgraph.connected_components(matrix, directed=False)
    reached = np.isin(group, group[held])
    lost = [name for name, node in zip(fingers, fed) if not reached[node]]
    if lost:
        raise MetalError(f"{len(lost)} finger nodes have no resistive path to the port, {lost[0]} among them")
    free = np.flatnonzero(reached & ~np.isin(np.arange(len(network.names)), held))
    current = np.zeros(len(network.names))
    np.add.at(current, fed, amps / len(fed))
    voltage = np.zeros(len(network.names))
    if free.size:
        part = matrix[free][:, free].tocsc()
        voltage[free] = scipy.sparse.linalg.spsolve(part, current[free])
    if not np.all(np.isfinite(voltage)):
        raise MetalError("the network could not be solved")
    return voltage


def branch_currents(network, voltage):
    return (voltage[network.first] - voltage[network.second]) / network.ohms


def path_resistance(network, fingers, ports):
    """Drop from each finger to the port over the whole current, with equal current at every finger."""
    voltage = solve(network, fingers, ports)
    return np.array([voltage[network.node(name)] for name in fingers])


def worst(figures):
    """(side, value) of the largest value over the sides."""
    if not figures:
        raise MetalError("no side to compare")
    return max(figures.items(), key=lambda item: item[1])


# Kit data

def read_tech(path):
    """Nominal sheet resistances (Ohm a square) and cut resistances (Ohm) of Magic's extract section."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    section = re.search(r"(?ms)^extract\n(.*?)^end\b", text)
    if not section:
        raise MetalError(f"{path} has no extract section")
    blocks = re.findall(r"(?ms)^\s*variants\s+\(\)(?:,[^\n]*)?\n(.*?)(?=^\s*variants\b|\Z)", section.group(1))
    nominal = next((block for block in blocks if re.search(r"(?m)^\s*resist\s", block)), None)
    if nominal is None:
        raise MetalError(f"{path} has no nominal resistances in its extract section")
    sheets = {name: float(value) / 1000 for name, value in re.findall(r"(?m)^\s*resist\s+\(?(\w+)\)?/\w+\s+(\d+)", nominal)}
    cuts = {}
    for names, value in re.findall(r"(?m)^\s*contact\s+(\S+)\s+(\d+)", nominal):
        for name in names.split(","):
            cuts[name] = float(value) / 1000
    out = {}
    for layer, (magic, _, _) in METALS.items():
        if magic not in sheets:
            raise MetalError(f"{path} gives no sheet resistance for {magic}")
        out[layer] = sheets[magic]
    for via, (magic, _, _) in VIAS.items():
        if magic not in cuts:
            raise MetalError(f"{path} gives no contact resistance for {magic}")
        out[via] = cuts[magic]
    return out


def read_lef_limits(path):
    """{layer: (minimum width um, dc limit, rms limit)} of the tech LEF, in mA/um or mA a cut; None where none is given."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    blocks = {name: body for name, body in re.findall(r"(?ms)^LAYER\s+(\w+)\s*\n(.*?)^END\s+\1\b", text)}
    limits = {}
    for layer, (_, lef, _) in [*METALS.items(), *VIAS.items()]:
        if lef not in blocks:
            raise MetalError(f"{path} has no LAYER {lef}")
        body = blocks[lef]
        width = re.search(r"(?m)^\s*WIDTH\s+([\d.]+)\s*;", body)
        dc = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([\d.]+)\s*;", body)
        rms = re.search(r"ACCURRENTDENSITY\s+RMS\s+([\d.]+)\s*;", body)
        if not width:
            raise MetalError(f"{path} gives LAYER {lef} no WIDTH")
        limits[layer] = (float(width.group(1)), float(dc.group(1)) if dc else None, float(rms.group(1)) if rms else None)
    if all(limits[layer][1] is None for layer in limits):
        raise MetalError(f"{path} gives no current density limit")
    return limits


# Geometry

def read_gds(path, wanted):
    """{(layer, datatype): array of rectangles x0 y0 x1 y1 in um} of a flat GDS; polygons by their bounding box."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    shapes, unit, at, layer, kind, inside = defaultdict(list), None, 0, None, None, False
    while at + 4 <= len(data):
        size, record = struct.unpack(">HB", data[at:at + 3])
        if size < 4 or at + size > len(data):
            raise MetalError(f"{path} is not a GDS stream (record at byte {at})")
        body = data[at + 4:at + size]
        if record == 0x03:
            unit = _real8(body[8:16]) * 1e6
        elif record == 0x0A or record == 0x0B:
            raise MetalError(f"{path} is not flat; it holds a cell reference")
        elif record in (0x08, 0x09):
            inside, layer, kind = True, None, None
        elif record == 0x0D and inside:
            layer = struct.unpack(">h", body)[0]
        elif record == 0x0E and inside:
            kind = struct.unpack(">h", body)[0]
        elif record == 0x10 and inside and (layer, kind) in wanted:
            points = np.frombuffer(body, ">i4").reshape(-1, 2)
            shapes[layer, kind].append([*points.min(axis=0), *points.max(axis=0)])
        elif record == 0x11:
            inside = False
        elif record == 0x04:
            break
        at += size
    if unit is None:
        raise MetalError(f"{path} has no UNITS record")
    return {key: np.array(value, float) * unit for key, value in shapes.items()}


def _real8(raw):
    sign = -1 if raw[0] & 0x80 else 1
    exponent = (raw[0] & 0x7F) - 64
    mantissa = int.from_bytes(raw[1:], "big") / 2 ** 56
    return sign * mantissa * 16.0 ** exponent


def readings(ohms, start, end, shapes, kit, limits):
    """Every (name, cuts or width um) that the piece can be: a via of whole cuts drawn there, or metal that fits its shape."""
    found = []
    low, high = np.minimum(start, end), np.maximum(start, end)
    for via, (_, _, gds) in VIAS.items():
        count = round(kit[via] / ohms)
        if count < 1 or abs(ohms - kit[via] / count) > ROUNDING_OHM + 1e-4 * ohms:
            continue
        cuts = shapes.get(gds)
        if cuts is not None and len(cuts) and np.any((cuts[:, 0] <= high[0] + VIA_SEARCH_UM) & (cuts[:, 2] >= low[0] - VIA_SEARCH_UM)
                                                     & (cuts[:, 1] <= high[1] + VIA_SEARCH_UM) & (cuts[:, 3] >= low[1] - VIA_SEARCH_UM)):
            found.append((via, count))
    length = float(np.max(high - low))
    if length > 0:
        along = int(np.argmax(high - low))
        middle = (start + end) / 2
        for layer, (_, _, gds) in METALS.items():
            rects = shapes.get(gds)
            if rects is None or not len(rects):
                continue
            under = rects[(rects[:, 0] <= middle[0]) & (rects[:, 2] >= middle[0]) & (rects[:, 1] <= middle[1]) & (rects[:, 3] >= middle[1])]
            if not len(under):
                continue
            width = kit[layer] * length / ohms
            across = float(np.max(under[:, 3 - along] - under[:, 1 - along]))
            if limits[layer][0] * (1 - WIDTH_TOLERANCE) <= width <= across * (1 + WIDTH_TOLERANCE):
                found.append((layer, width))
    return found


def ratio(name, size, dc_ma, rms_ma, limits, factor):
    """Largest ratio of density to the derated limit, and which limit; None where the kit gives none."""
    _, dc_limit, rms_limit = limits[name]
    pairs = [(abs(dc_ma) / size / (dc_limit * factor), "dc") if dc_limit else None,
             (abs(rms_ma) / size / (rms_limit * factor), "rms") if rms_limit else None]
    pairs = [pair for pair in pairs if pair]
    return max(pairs) if pairs else None


# Layer of each resistor
#
# Magic's resistor network carries no layer, so the cell is extracted again with each resistance line
# of the technology file scaled by its own factor, in a few runs with different factors. A piece of one
# layer scales by that layer's factor in every run, and a piece that Magic merged across two or three
# layers (a contact and the sheet beside it, say) is the one combination of their parts that gives every
# run's value. Pieces that no combination explains are kept as unclassified.

LAYER_NAMES = {
    "allli": "li1", "allm1": "metal1", "allm2": "metal2", "allm3": "metal3", "allm4": "metal4", "allm5": "metal5",
    "allpolynonres": "poly", "rmp": "poly",
    "*ndiff,nsd": "diffusion", "*mvndiff,mvnsd": "diffusion",
    "*pdiff,*psd": "tap", "*mvpdiff,*mvpsd": "tap",
    "pwell,isosub": "well", "nwell": "well", "dnwell": "well", "rpw": "well",
    "ndc,nsc": "diffusion contact", "ndic,ndilvtc,nndic": "diffusion contact", "mvndc,mvnsc,mvndic": "diffusion contact",
    "pdc,psc": "tap contact", "pdic,pdilvtc,pdihvtc": "tap contact", "mvpdc,mvpsc,mvpdic": "tap contact",
    "pc,xpc": "licon to poly", "mcon": "mcon", "m2c": "via1", "m3c": "via2", "via3": "via3", "via4": "via4",
    "mimcc": "mim contact", "mim2cc": "mim contact",
}
LABEL_RUNS = 6
MIX_LINES = 4
LABEL_FACTORS = (2, 60)
DECODE_TOLERANCE = 1e-4
NOMINAL_VARIANT = "variants (),(orig),(si)"


def resistance_lines(text):
    """Indices, type lists and values of the nominal resist and contact lines of a Magic technology file."""
    lines = text.split("\n")
    start = next((n for n, line in enumerate(lines) if line.strip().startswith(NOMINAL_VARIANT)), None)
    if start is None:
        raise MetalError(f"the technology file has no '{NOMINAL_VARIANT}' block")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].strip().startswith(("variants", "end"))), len(lines))
    found = []
    for number in range(start + 1, end):
        match = re.match(r"\s*(resist|contact)\s+(\S+)\s+(\d+)", lines[number])
        if match:
            types = match.group(2).split("/")[0].strip("()")
            found.append((number, types, int(match.group(3))))
    if not found:
        raise MetalError("the technology file's nominal block holds no resistance")
    return found


def layer_name(types):
    return LAYER_NAMES.get(types, f"other ({types})")


def label_factors(count, runs=LABEL_RUNS, seed=1):
    """Integer factors, one row a run, distinct within a run."""
    low, high = LABEL_FACTORS
    if count > high - low + 1:
        raise MetalError(f"{count} resistance lines need more factors than {low} to {high}")
    generator = np.random.default_rng(seed)
    return np.array([generator.permutation(np.arange(low, high + 1))[:count] for _ in range(runs)], float)


def labelled_tech(text, factors):
    """The technology file with each nominal resistance line scaled by its factor."""
    lines = text.split("\n")
    for (number, _, value), factor in zip(resistance_lines(text), factors):
        lines[number] = re.sub(r"(\s*(?:resist|contact)\s+\S+\s+)(\d+)", lambda match: f"{match.group(1)}{value * int(factor)}", lines[number], count=1)
    return "\n".join(lines)


def read_res_ext(path):
    """([(net, x, y)] of the rnodes in file order, [node names], [(first, second, Ohm)]) of Magic's .res.ext."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MetalError(f"cannot read {path}: {error}") from None
    places, names, pieces = [], [], []
    for line in lines:
        words = line.split()
        try:
            if line.startswith("rnode "):
                name = words[1].strip('"')
                names.append(name)
                places.append((name.split(".")[0], int(words[4]), int(words[5])))
            elif line.startswith("resist "):
                pieces.append((words[1].strip('"'), words[2].strip('"'), _number(words[3])))
        except (IndexError, ValueError, MetalError):
            raise MetalError(f"{path}: cannot read '{line}'") from None
    if not pieces:
        raise MetalError(f"{path} holds no resistor")
    return places, names, pieces


def labelled_values(network, baseline, labelled):
    """Each network resistor's value in a labelled run, matching nodes by their place in the rnode list."""
    places, names, _ = baseline
    other_places, other_names, other_pieces = labelled
    if places != other_places:
        raise MetalError("the labelled extraction placed its nodes differently")
    rename = dict(zip(other_names, names))
    between = defaultdict(list)
    for first, second, ohms in other_pieces:
        if first not in rename or second not in rename:
            raise MetalError(f"the labelled extraction has a resistor on an unlisted node ({first}, {second})")
        between[frozenset((rename[first], rename[second]))].append(ohms)
    here = defaultdict(list)
    for piece in range(len(network.ohms)):
        here[frozenset((network.names[network.first[piece]], network.names[network.second[piece]]))].append(piece)
    values = np.zeros(len(network.ohms))
    for pair, pieces in here.items():
        there = sorted(between.get(pair, []))
        if len(there) != len(pieces):
            raise MetalError(f"the labelled extraction has {len(there)} resistors between {sorted(pair)} and the network {len(pieces)}")
        for piece, ohms in zip(sorted(pieces, key=lambda piece: network.ohms[piece]), there):
            values[piece] = ohms
    return values


def decompose(ohms, labelled, factors, mixable=None, tolerance=DECODE_TOLERANCE, largest=MIX_LINES):
    """Parts (resistors x lines) of each resistor from its value and its value in each labelled run.

    A resistor is first read as one line, then as a sum over two or more of the mixable lines (all by
    default). Rows that no single combination explains within the tolerance stay all zero: Magic
    combines some pieces in parallel, which no sum of parts gives."""
    ohms, labelled = np.asarray(ohms, float), np.asarray(labelled, float)
    count, lines = len(ohms), factors.shape[1]
    if labelled.shape != (count, factors.shape[0]):
        raise MetalError(f"{labelled.shape} labelled values for {count} resistors and {factors.shape[0]} runs")
    parts = np.zeros((count, lines))
    ratio = labelled / ohms[:, None]
    error = np.max(np.abs(ratio[:, None, :] - factors.T[None, :, :]) / factors.T[None, :, :], axis=2)
    best = np.argmin(error, axis=1)
    single = error[np.arange(count), best] < tolerance
    parts[np.flatnonzero(single), best[single]] = ohms[single]
    seen = list(range(lines)) if mixable is None else list(mixable)
    equations = np.vstack([np.ones(lines), factors])
    left = np.flatnonzero(~single)
    for size in range(2, min(largest, factors.shape[0]) + 1):
        if not left.size:
            break
        found = np.zeros((left.size, lines))
        fits = np.zeros(left.size, int)
        known = np.column_stack([ohms[left], labelled[left]]).T
        for group in _combinations(seen, size):
            system = equations[:, group]
            solution, *_ = np.linalg.lstsq(system, known, rcond=None)
            residual = np.max(np.abs(system @ solution - known) / known, axis=0)
            good = (residual < tolerance) & np.all(solution > tolerance * ohms[left], axis=0)
            fits += good
            found[np.ix_(good, group)] = solution[:, good].T
        unique = fits == 1
        parts[left[unique]] = found[unique]
        left = left[~unique]
    return parts


def _combinations(lines, size):
    return [list(group) for group in itertools.combinations(lines, size)]


# Effective path resistance and its shares

@dataclass
class Path:
    drops: np.ndarray
    power: np.ndarray

    @property
    def mean(self):
        return float(self.drops.mean())

    @property
    def worst(self):
        return float(self.drops.max())

    @property
    def spread_pct(self):
        return float(100 * (self.drops.max() - self.drops.min()) / self.drops.mean())


def path(network, fingers, ports):
    """Finger drops and resistor powers with one ampere shared equally by the fingers and the ports at 0 V.

    The powers add up to the mean drop, which is the path's effective resistance."""
    voltage = solve(network, fingers, ports)
    current = branch_currents(network, voltage)
    return Path(np.array([voltage[network.node(name)] for name in fingers]), current ** 2 * network.ohms)


def shares(power, parts, names):
    """{layer: Ohm} from resistor powers, each resistor's power split over its layers in proportion to its parts."""
    power = np.asarray(power, float)
    total = parts.sum(axis=1)
    classified = total > 0
    weights = np.zeros_like(parts)
    weights[classified] = parts[classified] / total[classified, None]
    out = defaultdict(float)
    for line, name in enumerate(names):
        value = float(power @ weights[:, line])
        if value:
            out[name] += value
    rest = float(power[~classified].sum())
    if rest:
        out["unclassified"] += rest
    return dict(out)


def finger_poly(sheet, width, length, fingers, ends):
    """Hand-booked poly of a side's fingers in parallel: W / (3 L) squares contacted at one end, a quarter at both."""
    if ends not in (1, 2):
        raise MetalError(f"fingers contacted at {ends} ends")
    if fingers < 1 or width <= 0 or length <= 0:
        raise MetalError(f"{fingers} fingers of W {width} um and L {length} um")
    return sheet * width / (3 * length) / (1 if ends == 1 else 4) / fingers
