"""Path resistance and current density of a drawn stage's metal, from Magic's unreduced RC network.

We solve the resistor network for equal current at every finger of one side, with the port held at
0 V, and read both the drop to each finger and the current in each resistor. Magic writes no layer or
width for its resistors, so each piece that carries current is matched against the GDS by its layer
parts: a via part is the cut's resistance over a whole number of cuts, no more than are drawn there,
and a metal part is one whose width, from its value, the piece's length and the layer's sheet value,
fits the shape under it. Where more than one reading fits, the one nearest its limit is kept.
"""

import math
import re
import struct
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg
import scipy.spatial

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

# Cuts of one array stand apart by at most this many widths
ARRAY_GAP = 1.5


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


def solve_between(network, sources, sinks, amps=1.0):
    """Node voltages with amps shared equally by the source nodes and taken out equally at the sink nodes.

    The first sink is held at 0 V."""
    if not sources:
        raise MetalError("no finger to inject current into")
    if not sinks:
        raise MetalError("no port node")
    fed, taken = [network.node(name) for name in sources], [network.node(name) for name in sinks]
    matrix = _conductance(network)
    _, group = scipy.sparse.csgraph.connected_components(matrix, directed=False)
    reached = group == group[taken[0]]
    lost = [name for name, node in zip([*sources, *sinks], [*fed, *taken]) if not reached[node]]
    if lost:
        raise MetalError(f"{len(lost)} nodes have no resistive path to the port, {lost[0]} among them")
    current = np.zeros(len(network.names))
    np.add.at(current, fed, amps / len(fed))
    np.add.at(current, taken, -amps / len(taken))
    free = np.flatnonzero(reached & (np.arange(len(network.names)) != taken[0]))
    voltage = np.zeros(len(network.names))
    if free.size:
        voltage[free] = scipy.sparse.linalg.spsolve(matrix[free][:, free].tocsc(), current[free])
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


class Drawing:
    """Metal and cuts of a flat GDS, with the cuts grouped into arrays."""

    def __init__(self, shapes):
        self.shapes = shapes
        self.arrays = {}
        for via, (_, _, gds) in VIAS.items():
            cuts = shapes.get(gds)
            if cuts is None or not len(cuts):
                continue
            centres = (cuts[:, :2] + cuts[:, 2:]) / 2
            reach = float(np.max(cuts[:, 2:] - cuts[:, :2])) * (1 + ARRAY_GAP)
            pairs = scipy.spatial.cKDTree(centres).query_pairs(reach, p=np.inf, output_type="ndarray")
            joined = scipy.sparse.coo_matrix((np.ones(len(pairs)), (pairs[:, 0], pairs[:, 1])), shape=(len(cuts), len(cuts)))
            _, label = scipy.sparse.csgraph.connected_components(joined, directed=False)
            self.arrays[via] = (cuts, label, np.bincount(label))

    def cuts_within_reach(self, via, low, high):
        """Cuts of the arrays that reach to within VIA_SEARCH_UM of the box low to high."""
        if via not in self.arrays:
            return 0
        cuts, label, sizes = self.arrays[via]
        near = ((cuts[:, 0] <= high[0] + VIA_SEARCH_UM) & (cuts[:, 2] >= low[0] - VIA_SEARCH_UM)
                & (cuts[:, 1] <= high[1] + VIA_SEARCH_UM) & (cuts[:, 3] >= low[1] - VIA_SEARCH_UM))
        return int(sizes[np.unique(label[near])].sum())

    def under(self, layer, point):
        rects = self.shapes.get(METALS[layer][2])
        if rects is None or not len(rects):
            return np.empty((0, 4))
        return rects[(rects[:, 0] <= point[0]) & (rects[:, 2] >= point[0]) & (rects[:, 1] <= point[1]) & (rects[:, 3] >= point[1])]


def readings(ohms, start, end, drawing, kit, limits, layers=None, slack=None):
    """Every (name, cuts or width um) that ohms can be between start and end, among layers (all by default).

    A via is a whole number of cuts, to within slack Ohm, no more than are drawn within reach; a metal is
    as wide as its value, its length and the sheet value give, which must fit the shape under its middle."""
    found = []
    low, high = np.minimum(start, end), np.maximum(start, end)
    slack = ROUNDING_OHM + 1e-4 * ohms if slack is None else slack
    for via in VIAS:
        if layers is not None and via not in layers:
            continue
        count = round(kit[via] / ohms)
        if count < 1 or abs(ohms - kit[via] / count) > slack:
            continue
        if count <= drawing.cuts_within_reach(via, low, high):
            found.append((via, count))
    length = float(np.max(high - low))
    if length > 0:
        along = int(np.argmax(high - low))
        for layer in METALS:
            if layers is not None and layer not in layers:
                continue
            under = drawing.under(layer, (start + end) / 2)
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


# Layer shares by sensitivity
#
# Magic's resistor network carries no layer, and some of its resistors join pieces of two layers in
# parallel, which no sum of layers gives. So the cell is extracted again once for each group of resistance
# lines of the technology file, with only that group scaled by a small factor. The effective resistance
# of a network is homogeneous of degree one in its sheet and contact values, so the groups' sensitivities
# s dR/ds add up to the whole (Euler), and each is the sum of i^2 r over the group's pieces.

LAYER_NAMES = {
    "allli": "li1", "allm1": "metal1", "allm2": "metal2", "allm3": "metal3", "allm4": "metal4", "allm5": "metal5",
    "mrdl": "rdl", "allpolynonres": "poly", "rmp": "poly",
    "*ndiff,nsd": "diffusion", "*mvndiff,mvnsd": "diffusion",
    "*pdiff,*psd": "tap", "*mvpdiff,*mvpsd": "tap",
    "pwell,isosub": "well", "nwell": "well", "dnwell": "well", "rpw": "well",
    "ndc,nsc": "diffusion contact", "ndic,ndilvtc,nndic": "diffusion contact", "mvndc,mvnsc,mvndic": "diffusion contact",
    "pdc,psc": "tap contact", "pdic,pdilvtc,pdihvtc": "tap contact", "mvpdc,mvpsc,mvpdic": "tap contact",
    "pc,xpc": "licon to poly", "mcon": "mcon", "m2c": "via1", "m3c": "via2", "via3": "via3", "via4": "via4",
    "mimcc": "mim contact", "mim2cc": "mim contact", "mrdlc": "rdl contact",
}
OTHER = "other"
NOMINAL_VARIANT = "variants (),(orig),(si)"
GROUP_VARIANT = "g"

# Scale of each group's lines. Any resistance of a network is concave in its pieces' values, so a
# difference quotient can only fall short of the derivative. It is exact for pieces that Magic joins in
# series and short by 2 x (1 - x) (factor - 1) of a resistor that it joins from two layers in parallel
# with shares x and 1 - x. Magic's reduction is not quite a fixed network, though, and a few of its
# resistors move against a group (a negative part) or miss their value by a first-order amount, so
# the path's residual is checked rather than assumed small.
SCALE_FACTOR = 1.02

# The lines of a group must scale alike to within this fraction of ln(factor)
GROUP_AGREEMENT = 0.01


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
    return LAYER_NAMES.get(types, OTHER)


def scaled_value(value, factor):
    """Whole milliohms nearest value times factor, and at least one more than value.

    Magic misreads a resistance with a fraction: the network it then extracts is of another shape."""
    return max(round(value * factor), value + 1)


def layer_groups(lines, factor=SCALE_FACTOR):
    """{group: (line numbers, factor that its lines are scaled by)} in the order of the technology file."""
    members = defaultdict(list)
    for number, types, value in lines:
        members[layer_name(types)].append((number, value))
    groups = {}
    for name, held in members.items():
        logs = np.array([math.log(scaled_value(value, factor) / value) for _, value in held])
        if logs.max() - logs.min() > GROUP_AGREEMENT * logs.min():
            raise MetalError(f"the {name} lines scale by {math.exp(logs.min()):.5g} to {math.exp(logs.max()):.5g} "
                             f"in whole milliohms, too far apart for one group")
        groups[name] = ([number for number, _ in held], float(math.exp(logs.mean())))
    return groups


def grouped_tech(text, factor=SCALE_FACTOR):
    """The technology file with one more extract variant a group, in which only that group's lines are scaled.

    Returns the text and [(style to select, group, factor)], the nominal style first with factor 1.
    Every other variant block that holds the nominal style holds the new ones as well."""
    lines = text.split("\n")
    found = resistance_lines(text)
    groups = layer_groups(found, factor)
    start = next(n for n, line in enumerate(lines) if line.strip().startswith(NOMINAL_VARIANT))
    end = next((n for n in range(start + 1, len(lines)) if lines[n].strip().startswith(("variants", "end"))), len(lines))
    section = next((n for n in range(start, -1, -1) if lines[n].strip() == "extract"), None)
    styles = [re.match(r"\s*style\s+(\S+)\s+variants\s", line) for line in lines[section:start]] if section is not None else []
    style = next((match for match in styles if match), None)
    if style is None:
        raise MetalError("the technology file's nominal block is not in an extract style with variants")
    finish = next((n for n in range(end, len(lines)) if lines[n].strip() == "end"), len(lines))
    tags = ",".join(f"({GROUP_VARIANT}{number})" for number in range(len(groups)))
    scaled = {number: value for number, _, value in found}

    out = []
    for number, line in enumerate(lines):
        if number == end:
            for index, (name, (members, _)) in enumerate(groups.items()):
                out.append(f"variants ({GROUP_VARIANT}{index})")
                for inner in range(start + 1, end):
                    body = lines[inner]
                    if inner in members:
                        value = scaled_value(scaled[inner], factor)
                        body = re.sub(r"(\s*(?:resist|contact)\s+\S+\s+)(\d+)", lambda match: f"{match.group(1)}{value}", body, count=1)
                    out.append(body)
        if section < number < finish and number != start and re.match(r"\s*(style\s+\S+\s+)?variants\s", line) \
                and "()" in line.split("variants", 1)[1].replace(" ", "").split(","):
            line = f"{line.rstrip()},{tags}"
        out.append(line)
    runs = [(f"{style.group(1)}()", None, 1.0)]
    runs += [(f"{style.group(1)}({GROUP_VARIANT}{index})", name, scale) for index, (name, (_, scale)) in enumerate(groups.items())]
    return "\n".join(out), runs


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


def matched_values(network, baseline, other):
    """Each network resistor's value in another extraction, matching nodes by their place in the rnode list."""
    places, names, _ = baseline
    other_places, other_names, other_pieces = other
    if places != other_places:
        raise MetalError("the extraction placed its nodes differently")
    rename = dict(zip(other_names, names))
    between = defaultdict(list)
    for first, second, ohms in other_pieces:
        if first not in rename or second not in rename:
            raise MetalError(f"the extraction has a resistor on an unlisted node ({first}, {second})")
        between[frozenset((rename[first], rename[second]))].append(ohms)
    here = defaultdict(list)
    for piece in range(len(network.ohms)):
        here[frozenset((network.names[network.first[piece]], network.names[network.second[piece]]))].append(piece)
    if sum(map(len, between.values())) != len(network.ohms):
        raise MetalError(f"the extraction has {sum(map(len, between.values()))} resistors and the network {len(network.ohms)}")
    values = np.zeros(len(network.ohms))
    for pair, pieces in here.items():
        there = sorted(between.get(pair, []))
        if len(there) != len(pieces):
            raise MetalError(f"the extraction has {len(there)} resistors between {sorted(pair)} and the network {len(pieces)}")
        for piece, ohms in zip(sorted(pieces, key=lambda piece: network.ohms[piece]), there):
            values[piece] = ohms
    return values


def sensitivity_parts(ohms, scaled, factors):
    """Parts (resistors x groups) of each resistor, (r_k - r) / (f_k - 1), from its value r_k with group k scaled by f_k."""
    ohms, scaled, factors = np.asarray(ohms, float), np.asarray(scaled, float), np.asarray(factors, float)
    if scaled.shape != (len(ohms), len(factors)):
        raise MetalError(f"{scaled.shape} scaled values for {len(ohms)} resistors and {len(factors)} groups")
    if not np.all(factors > 1):
        raise MetalError(f"scale factors {factors} must exceed 1")
    if not np.all(scaled > 0):
        raise MetalError("a scaled extraction holds a resistor that is not positive")
    return (scaled - ohms[:, None]) / (factors[None, :] - 1)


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


def shared_path(network, fingers, heads):
    """Like path, with the current leaving in equal parts at the heads instead of at nodes held at 0 V.

    Each finger's drop is taken to the heads' mean voltage, so that the drops still average to the
    dissipated power."""
    voltage = solve_between(network, fingers, heads)
    current = branch_currents(network, voltage)
    base = np.mean([voltage[network.node(name)] for name in heads])
    return Path(np.array([voltage[network.node(name)] for name in fingers]) - base, current ** 2 * network.ohms)


def shares(power, ohms, parts, names):
    """{layer: Ohm} of a path: every resistor's parts weighted by the square of its current.

    They add up to the path's resistance only as far as each resistor's parts add up to its value."""
    weight = np.asarray(power, float) / np.asarray(ohms, float)
    out = defaultdict(float)
    for column, name in enumerate(names):
        value = float(weight @ parts[:, column])
        if value:
            out[name] += value
    return dict(out)


def residual_pct(shares, total):
    """Excess of the shares' sum over the resistance they split, in percent of it."""
    if not total > 0:
        raise MetalError(f"shares of a path of {total} Ohm")
    return 100 * (sum(shares.values()) - total) / total


def finger_poly(sheet, width, length, fingers, ends):
    """Hand-booked poly of a side's fingers in parallel: W / (3 L) squares contacted at one end, a quarter at both."""
    if ends not in (1, 2):
        raise MetalError(f"fingers contacted at {ends} ends")
    if fingers < 1 or width <= 0 or length <= 0:
        raise MetalError(f"{fingers} fingers of W {width} um and L {length} um")
    return sheet * width / (3 * length) / (1 if ends == 1 else 4) / fingers


# Finger poly
#
# Magic puts each finger's gate terminal at the middle of its channel and joins it to the gate bar with
# one resistor of poly as wide as the gate length, so every finger carries W / 2 of poly under the gate
# in series. The distributed poly booked by hand stands for the same poly, so that lumped part is split
# out of the network's poly and left out of the gate path.

UNDER_GATE = "under-gate poly"


def under_gate(sheet, width, length):
    """Poly between a finger's gate terminal, in the middle of the channel, and the channel's edge."""
    if width <= 0 or length <= 0:
        raise MetalError(f"a finger of W {width} um and L {length} um")
    return sheet * width / 2 / length


def touching(network, nodes):
    """Indices of the resistors that end at any of the nodes."""
    wanted = np.isin(np.arange(len(network.names)), [network.node(name) for name in nodes])
    found = np.flatnonzero(wanted[network.first] | wanted[network.second])
    lone = set(nodes) - {network.names[node] for node in (*network.first[found], *network.second[found])}
    if lone:
        raise MetalError(f"{len(lone)} finger terminals end no resistor, {sorted(lone)[0]} among them")
    return found


def split_under_gate(parts, names, pieces, ohms, poly="poly"):
    """Parts and names with the first ohms of each piece's poly moved to a layer of its own."""
    columns = [line for line, name in enumerate(names) if name == poly]
    if not columns:
        raise MetalError(f"no resistance line is named {poly}")
    out = np.column_stack([parts, np.zeros(len(parts))])
    for piece in pieces:
        held = float(parts[piece, columns].sum())
        if held < ohms * (1 - WIDTH_TOLERANCE):
            raise MetalError(f"finger gate resistor {piece} holds {held:.4g} Ohm of poly, "
                             f"less than the {ohms:.4g} Ohm under half the gate")
        left = min(ohms, held)
        for column in columns:
            taken = min(left, out[piece, column])
            out[piece, column] -= taken
            left -= taken
        out[piece, -1] = min(ohms, held)
    return out, [*names, UNDER_GATE]



# Current density by layer part
#
# One resistor of Magic's network can hold a via array and the metal stub above it in series, and its
# lumped value then fits neither. So a resistor with parts in several groups is judged once for each
# part in a layer with a current limit, the part read as that layer alone, and its ratio is the largest
# of its parts'. A resistor whose parts lie in one group is read whole, as that group's layer.

GROUP_LAYERS = {LAYER_NAMES[magic]: layer for layer, (magic, _, _) in {**METALS, **VIAS}.items()}

# Parts below this fraction of their resistor are left unread
PART_FLOOR = 0.01

# A part joined in parallel with another layer's falls short of its own value by up to the scale
# factor's excess, so a via part may miss a whole number of cuts by that fraction.
PART_TOLERANCE = SCALE_FACTOR - 1


@dataclass
class Reading:
    layer: str
    size: float
    ohms: float
    ratio: float
    limit: str


@dataclass
class Judgement:
    parts: list
    read: list = field(default_factory=list)
    unread: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.read, key=lambda one: one.ratio, default=None)


def significant_parts(ohms, row, names):
    """[(group, Ohm)] of a resistor's parts of at least PART_FLOOR of its value."""
    row = np.asarray(row, float)
    if row.shape != (len(names),) or len(set(names)) != len(names) or not np.all(np.isfinite(row)):
        raise MetalError(f"garbled part record of a {ohms:.4g} Ohm resistor: {row.tolist()} for groups {list(names)}")
    return [(name, float(part)) for name, part in zip(names, row) if abs(part) >= PART_FLOOR * ohms]


def limited(layer, limits):
    return layer is not None and bool(limits[layer][1] or limits[layer][2])


def bound(layer, dc_ma, rms_ma, limits, factor):
    """Ratio of a layer read as the least that the kit draws: one cut or the minimum width."""
    return ratio(layer, 1 if layer in VIAS else limits[layer][0], dc_ma, rms_ma, limits, factor)


def judge(ohms, row, names, start, end, drawing, kit, limits, dc_ma, rms_ma, factor):
    """Readings of a resistor's parts in layers with a limit, and the parts that fit no drawing.

    A part that cannot be read is kept with the ratio it would have at one cut or the minimum width.
    A resistor with no part of a known group is read whole against every layer, the one nearest its
    limit winning."""
    parts = significant_parts(ohms, row, names)
    out = Judgement(parts)

    def read(layer, value, layers, slack):
        found = readings(value, start, end, drawing, kit, limits, layers, slack)
        judged = [Reading(name, size, value, *ratio(name, size, dc_ma, rms_ma, limits, factor))
                  for name, size in found if limited(name, limits)]
        if judged:
            out.read.append(max(judged, key=lambda one: one.ratio))
        elif not found:
            out.unread.append((layer, value, bound(layer, dc_ma, rms_ma, limits, factor)[0] if layer else None))

    if not parts or any(group not in LAYER_NAMES.values() for group, _ in parts):
        read(None, ohms, None, None)
    elif len(parts) == 1:
        layer = GROUP_LAYERS.get(parts[0][0])
        if limited(layer, limits):
            read(layer, ohms, [layer], None)
    else:
        for group, part in parts:
            layer = GROUP_LAYERS.get(group)
            if not limited(layer, limits):
                continue
            if part > 0:
                read(layer, part, [layer], PART_TOLERANCE * part)
            else:
                out.unread.append((layer, part, bound(layer, dc_ma, rms_ma, limits, factor)[0]))
    return out
