# RX and TX arms read from the netlists

import os
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

# Kit models
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# A cap_mim_m3_2 stacked on it, same card and area capacitance
STACKED_MIM = "sky130_fd_pr__cap_mim_m3_2"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
INDUCTOR_PREFIX = "sky130_fd_pr__ind_"

# Zap path wiring when the netlists draw none
WIRE_DEFAULT = 0.5
# The met3 plate of a MIM has about 0.6% of its value to substrate
PLATE_FRACTION = 0.006

SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class BoundError(RuntimeError):
    """Tables or netlists missing, garbled or without a device the bound needs."""


# Arm description

@dataclass
class Feed:
    """res_high_po R_k in series with cap_mim_m3_1 C_k from ANT to the gate; R_G to a bus at 0 V."""
    r_k: float
    c_k: float
    r_g: float

    @property
    def ratio(self):
        return self.r_g / (self.r_g + self.r_k)


@dataclass
class Device:
    name: str
    width: float
    feed: Feed = None


@dataclass
class Arm:
    """RX arm: series stack ANT to RX (top first), shunt stack RX to VSS (RX end first).

    series_wires[0] lies between ANT and the top drain, series_wires[k] between devices k-1 and k,
    series_wires[-1] between the bottom source and RX; shunt_wires likewise from RX to VSS.
    mims are (value, role) with the role of the met3 plate's node, for the plates' capacitance.
    """
    name: str
    series: list
    shunt: list
    series_wires: list
    shunt_wires: list
    feed_forward: list = None
    mims: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def wire(self):
        return sum(self.series_wires) + sum(self.shunt_wires)


@dataclass
class TxArm:
    """Off or on TX arm at ANT: series widths ANT to TX, shunt widths TX to VSS, feed-forward MIMs."""
    series: list
    series_feed_forward: list
    shunt: list
    shunt_feed_forward: list
    mims: list = field(default_factory=list)
    loads: list = field(default_factory=list)


def spread_wires(series_count, shunt_count, total=WIRE_DEFAULT):
    """Equal wire segments at every joint of the zap path, total ohms in all."""
    segment = total / (series_count + shunt_count + 2)
    return [segment] * (series_count + 1), [segment] * (shunt_count + 1)


def hand_arm(name, series, shunt, feeds=None, shunt_feeds=None, feed_forward=None, notes=()):
    """Arm from widths (um) and feeds; feeds None gives ideal gates."""
    series_wires, shunt_wires = spread_wires(len(series), len(shunt))
    feeds = feeds or [None] * len(series)
    shunt_feeds = shunt_feeds or [None] * len(shunt)
    devices = [Device(f"m{k + 1}", w, f) for k, (w, f) in enumerate(zip(series, feeds))]
    shunts = [Device(f"sh{k + 1}", w, f) for k, (w, f) in enumerate(zip(shunt, shunt_feeds))]
    mims = [(f.c_k, ("series_gate", k)) for k, f in enumerate(feeds) if f]
    mims += [(f.c_k, ("shunt_gate", k)) for k, f in enumerate(shunt_feeds) if f]
    if feed_forward:
        mims += [(c, ("series_node", k)) for k, c in enumerate(feed_forward) if c > 0]
    return Arm(name, devices, shunts, series_wires, shunt_wires, feed_forward, mims, list(notes))



@dataclass
class Branch:
    """A shunt branch at ANT: elements (kind, net, net, value), kind r, l or c, with ANT as 'ant' and VSS as '0'."""
    spiral: str
    model: str
    inductance: float
    behind: list
    elements: list



# Netlists

def number(text):
    """Value of a SPICE number with an optional scale suffix (10f, 1.5k, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise BoundError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


@dataclass
class Element:
    name: str
    nets: list
    model: str = None
    params: dict = field(default_factory=dict)
    value: float = None

    def get(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise BoundError(f"{self.name}: no {key}=")
            return default
        try:
            return number(self.params[key])
        except BoundError:
            raise BoundError(f"{self.name}: {key}={self.params[key]} is not a number") from None


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def spice_lines(path):
    """Logical lines of a SPICE file: lower case, comments dropped, continuations joined."""
    lines = []
    for raw in path.read_text().lower().splitlines():
        text = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BoundError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_cells(paths):
    """Every .subckt of the SPICE files with its instance and element lines."""
    cells = {}
    for path in paths:
        cell = None
        for line in spice_lines(path):
            tokens = line.split()
            head = tokens[0]
            if head == ".subckt":
                if len(tokens) < 2:
                    raise BoundError(f"{path}: .subckt without a name")
                cell = Cell(tokens[1], tokens[2:])
                cells[cell.name] = cell
            elif head == ".ends":
                cell = None
            elif head.startswith("."):
                continue
            elif cell is None:
                raise BoundError(f"{path}: '{head}' outside a .subckt")
            elif head[0] == "x":
                positional = [t for t in tokens[1:] if "=" not in t]
                if len(positional) < 2:
                    raise BoundError(f"{path}: {head} has no nets or model")
                params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
                cell.elements.append(Element(head, positional[:-1], positional[-1], params))
            elif head[0] in "rcl":
                if len(tokens) < 4:
                    raise BoundError(f"{path}: {head} needs two nets and a value")
                # Take a kit model's r='1e-2' as 1e-2
                try:
                    value = number(tokens[3].split("=", 1)[-1].strip("'\""))
                except BoundError:
                    raise BoundError(f"{path}: {head} value {tokens[3]!r} is not a number") from None
                cell.elements.append(Element(head, tokens[1:3], None, {}, value))
    return cells


def flatten(cells, name, mapping, path, out, depth=0):
    """Elements of cell name with nets renamed: ports by mapping, inner nets as path.net."""
    if depth > 20:
        raise BoundError(f"{name}: subcircuits nest too deep")
    cell = cells[name]
    for element in cell.elements:
        nets = [mapping.get(net, net if net in ("0", "gnd") else f"{path}{net}") for net in element.nets]
        if element.model in cells:
            child = cells[element.model]
            if len(child.ports) != len(nets):
                raise BoundError(f"{path}{element.name}: {len(nets)} nets for the {len(child.ports)} ports "
                                 f"of {child.name}")
            flatten(cells, child.name, dict(zip(child.ports, nets)), f"{path}{element.name}.", out, depth + 1)
        else:
            out.append(replace(element, name=f"{path}{element.name}", nets=nets))
    return out


class Groups:
    """Nets joined by plain wire resistors, with the resistance between two nets of a group."""

    def __init__(self, wires):
        self.parent = {}
        self.wires = wires
        for wire in wires:
            self.join(*wire.nets)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def resistance(self, a, b):
        """Effective resistance from the group's Laplacian: R = (e_a - e_b)^T L^+ (e_a - e_b)."""
        if self.find(a) != self.find(b):
            raise BoundError(f"{a} and {b} are not joined by wires")
        if a == b:
            return 0.0
        root = self.find(a)
        nets = sorted({n for w in self.wires for n in w.nets if self.find(n) == root})
        index = {net: k for k, net in enumerate(nets)}
        laplacian = np.zeros((len(nets), len(nets)))
        for wire in self.wires:
            if self.find(wire.nets[0]) != root:
                continue
            i, j = index[wire.nets[0]], index[wire.nets[1]]
            if i == j:
                continue
            if wire.value <= 0:
                raise BoundError(f"{wire.name}: wire resistance {wire.value:g} ohm")
            conductance = 1 / wire.value
            laplacian[i, i] += conductance
            laplacian[j, j] += conductance
            laplacian[i, j] -= conductance
            laplacian[j, i] -= conductance
        vector = np.zeros(len(nets))
        vector[index[a]], vector[index[b]] = 1.0, -1.0
        return float(vector @ np.linalg.pinv(laplacian) @ vector)


@dataclass
class Stage:
    """One device of a chain (parallel instances merged): its upper and lower nets, gate and instances."""
    upper: str
    lower: str
    gate: str
    instances: list


class Netlist:
    """The flattened top level of folder/*.spice, read for the RX and TX arms."""

    def __init__(self, folder):
        folder = Path(folder)
        if not folder.is_dir() or not list(folder.glob("*.spice")):
            raise BoundError(f"{folder}: no .spice netlists")
        self.folder = folder
        cells = read_cells(sorted(folder.glob("*.spice")))
        used = {e.model for cell in cells.values() for e in cell.elements}
        tops = [c for c in cells.values() if c.name not in used and {"ant", "rx", "vss"} <= set(c.ports)]
        if len(tops) != 1:
            raise BoundError(f"{folder}: {len(tops)} top cells with ports ANT, RX and VSS "
                             f"({', '.join(c.name for c in tops) or 'none'})")
        self.top = tops[0]
        self.elements = flatten(cells, self.top.name, {p: p for p in self.top.ports}, "", [])
        self.groups = Groups([e for e in self.elements if e.model is None and e.name.split(".")[-1][0] == "r"])
        self.fets = [e for e in self.elements if e.model in (NFET, PFET)]
        self.passives = [e for e in self.elements if e.model in (RESISTOR, MIM)]
        self.merge_stacked_mims()
        for element in self.fets:
            if len(element.nets) < 4:
                raise BoundError(f"{element.name}: {len(element.nets)} nets for a transistor")
        for element in self.passives:
            if len(element.nets) < 2:
                raise BoundError(f"{element.name}: {len(element.nets)} nets for a {element.model}")
        group = self.groups.find

        # Chains of nfet_01v8 along the zap path and the TX arm
        self.series = self.chain("ant", "rx", blocked={group("vss")}, arm="RX series stack")
        self.shunt = self.chain("rx", "vss", blocked={group("ant")}, arm="RX shunt", used=self.series)
        self.tx_series, self.tx_shunt = [], []
        if "tx" in self.top.ports:
            self.tx_series = self.chain("ant", "tx", blocked={group("vss"), group("rx")}, arm="TX series stack")
            self.tx_shunt = self.chain("tx", "vss", blocked={group("ant")}, arm="TX shunt stack",
                                       used=self.tx_series)
        else:
            raise BoundError(f"{self.top.name}: no TX port, so the TX arm at ANT cannot be found")

        # Gate paths: feeds from ANT and returns to a bus
        self.feeds, self.returns = {}, {}
        for stage in self.series + self.shunt:
            self.feeds[stage.gate], self.returns[stage.gate] = self.gate_paths(stage.gate)

    def merge_stacked_mims(self):
        """Fold each cap_mim_m3_2 into the cap_mim_m3_1 of its size on the same two nets."""
        for stacked in [e for e in self.elements if e.model == STACKED_MIM]:
            ends = set(stacked.nets[:2])
            partners = [e for e in self.passives if e.model == MIM and set(e.nets[:2]) == ends
                        and e.get("w") == stacked.get("w") and e.get("l") == stacked.get("l")]
            if not partners:
                raise BoundError(f"{stacked.name}: no cap_mim_m3_1 of its size beneath it")
            partner = partners[0]
            partner.params = {**partner.params, "m": str(partner.get("m", 1) + stacked.get("m", 1))}
            self.elements.remove(stacked)

    def chain(self, start, end, blocked, arm, used=()):
        """The one chain of nfet_01v8 from start to end through wire groups, avoiding blocked groups."""
        group = self.groups.find
        taken = {id(e) for stage in used for e in stage.instances}
        edges = {}
        for fet in self.fets:
            if fet.model != NFET or id(fet) in taken:
                continue
            drain, source = group(fet.nets[0]), group(fet.nets[2])
            if drain != source:
                edges.setdefault(frozenset((drain, source)), []).append(fet)
        paths = []

        # Search every simple path of groups
        def search(node, seen, path):
            if len(paths) > 1:
                return
            if node == group(end):
                paths.append(list(path))
                return
            for pair, fets in edges.items():
                if node in pair:
                    other = next(iter(pair - {node}))
                    if other not in seen and other not in blocked:
                        path.append((node, other, fets))
                        search(other, seen | {other}, path)
                        path.pop()

        search(group(start), {group(start)}, [])
        if not paths:
            raise BoundError(f"{self.folder}: no chain of {NFET} from {start.upper()} to {end.upper()}: "
                             f"the {arm} is missing")
        if len(paths) > 1:
            raise BoundError(f"{self.folder}: more than one chain of {NFET} from {start.upper()} to "
                             f"{end.upper()} for the {arm}")
        stages = []
        for upper, lower, fets in paths[0]:
            gates = {f.nets[1] for f in fets}
            if len(gates) != 1:
                raise BoundError(f"parallel devices {', '.join(f.name for f in fets)} of the {arm} have "
                                 f"different gates")
            first = fets[0]
            up = first.nets[0] if group(first.nets[0]) == upper else first.nets[2]
            down = first.nets[2] if up == first.nets[0] else first.nets[0]
            stages.append(Stage(up, down, gates.pop(), fets))
        return stages

    def gate_paths(self, gate):
        """Passive chains from a gate: feeds that reach ANT and resistor returns that end elsewhere.

        A chain runs through nets that hold exactly two res_high_po or cap_mim_m3_1 and nothing else.
        """
        group = self.groups.find
        terminals = {net for fet in self.fets for net in fet.nets[:3]}
        ports = set(self.top.ports)
        by_net = {}
        for element in self.passives:
            for net in element.nets[:2]:
                by_net.setdefault(net, []).append(element)
        feeds, returns = [], []
        for first in by_net.get(gate, []):
            chain, net = [first], gate
            while True:
                element = chain[-1]
                net = element.nets[1] if element.nets[0] == net else element.nets[0]
                if group(net) == group("ant"):
                    break
                others = [e for e in by_net.get(net, []) if e is not element]
                if net in ports or net in terminals or len(others) != 1 or others[0] in chain:
                    break
                chain.append(others[0])
            kinds = {e.model for e in chain}
            if group(net) == group("ant"):
                if MIM not in kinds:
                    raise BoundError(f"gate {gate} has a resistor path to ANT without a blocking MIM "
                                     f"({', '.join(e.name for e in chain)})")
                feeds.append((chain, net))
            elif kinds == {RESISTOR}:
                returns.append((chain, net))
        if len(feeds) > 1:
            raise BoundError(f"gate {gate} has {len(feeds)} feeds from ANT")
        return feeds, returns

    def width(self, stage):
        return sum(e.get("w") * e.get("m", 1) for e in stage.instances)

    def wires(self, stages, top, bottom):
        """Wire resistance at each joint: top to the first device, between devices, last device to bottom."""
        joints = [(top, stages[0].upper)]
        joints += [(stages[k - 1].lower, stages[k].upper) for k in range(1, len(stages))]
        joints.append((stages[-1].lower, bottom))
        return [self.groups.resistance(a, b) for a, b in joints]

    def roles(self):
        """Plate role of each net: the stacks' nodes, the gates and their feeds' nets, and nets a MIM
        couples to one of these (a MIM of picofarads is a few ohms at RF against kilo-ohm resistors)."""
        group = self.groups.find
        by_group = {group("ant"): ("ant",), group("rx"): ("rx",), group("tx"): ("tx",), group("vss"): ("vss",)}
        for prefix, stages in (("series", self.series), ("shunt", self.shunt), ("tx_series", self.tx_series),
                               ("tx_shunt", self.tx_shunt)):
            for k, stage in enumerate(stages):
                by_group.setdefault(group(stage.lower), (f"{prefix}_node", k))
        nets = {e.nets[i] for e in self.elements for i in range(min(2, len(e.nets)))}
        nets |= {"vss", "0"}
        roles = {net: by_group[group(net)] for net in nets if group(net) in by_group}
        roles["0"] = ("vss",)
        for prefix, stages in (("series", self.series), ("shunt", self.shunt)):
            for k, stage in enumerate(stages):
                roles[stage.gate] = (f"{prefix}_gate", k)
                for chain, _ in self.feeds[stage.gate]:
                    for element in chain:
                        for net in element.nets[:2]:
                            roles.setdefault(net, (f"{prefix}_gate", k))

        # Carry a role across each MIM to a net that has none
        mims = [e for e in self.passives if e.model == MIM]
        grown = True
        while grown:
            grown = False
            for mim in mims:
                a, b = mim.nets[:2]
                for known, other in ((a, b), (b, a)):
                    if known in roles and other not in roles:
                        roles[other] = roles[known]
                        grown = True
        return roles

    def across(self, table, stage):
        """Feed-forward MIM across one device, its drain and source groups."""
        group = self.groups.find
        ends = {group(stage.upper), group(stage.lower)}
        return sum(mim_value(table, e) for e in self.passives
                   if e.model == MIM and {group(n) for n in e.nets[:2]} == ends)

    def arm(self, table, name="chosen (ip/)"):
        """The RX arm and the TX arm at one corner's resistor and MIM values."""
        notes, missing = [], []
        devices = []

        # Resolve each gate's feed and its return to a bus
        for prefix, stages in (("m", self.series), ("sh", self.shunt)):
            for k, stage in enumerate(stages):
                label = f"{prefix}{k + 1}"
                feed = None
                returns = self.returns[stage.gate]
                if self.feeds[stage.gate]:
                    chain, _ = self.feeds[stage.gate][0]
                    r_k = sum(resistor_value(table, e, notes) for e in chain if e.model == RESISTOR)
                    c_k = 1 / sum(1 / mim_value(table, e) for e in chain if e.model == MIM)
                    if not returns:
                        raise BoundError(f"{stage.instances[0].name}: a feed on gate {stage.gate} but no resistor "
                                         "from the gate to a bus")
                    if len(returns) > 1:
                        notes.append(f"{label}: {len(returns)} gate returns taken in parallel "
                                     f"({', '.join(net for _, net in returns)})")
                    r_g = 1 / sum(1 / sum(resistor_value(table, e, notes) for e in chain) for chain, _ in returns)
                    feed = Feed(r_k, c_k, r_g)
                else:
                    missing.append(f"no feed from ANT to gate {stage.gate} ({label}, {stage.instances[0].name})")
                devices.append(Device(label, self.width(stage), feed))
        series, shunt = devices[:len(self.series)], devices[len(self.series):]

        # Take the wire resistance at each joint of the zap path
        series_wires = self.wires(self.series, "ant", "rx")
        shunt_wires = self.wires(self.shunt, "rx", "vss")
        if sum(series_wires) + sum(shunt_wires) == 0:
            series_wires, shunt_wires = spread_wires(len(series), len(shunt))
            notes.append(f"no wire resistors on the zap path: {WIRE_DEFAULT} ohm spread over its joints")
        roles = self.roles()
        rx_loads, tx_loads, rx_mims, tx_mims = [], [], [], []

        # Count explicit capacitors to VSS, and the plate of each MIM that has none drawn
        grounds = {"vss", "0"}
        drawn = {e.nets[0] if e.nets[1] in grounds else e.nets[1] for e in self.elements
                 if e.model is None and e.name.split(".")[-1][0] == "c" and set(e.nets) & grounds}
        for element in self.elements:
            if element.model is None and element.name.split(".")[-1][0] == "c" and set(element.nets) & grounds:
                net = element.nets[0] if element.nets[1] in grounds else element.nets[1]
                role = roles.get(net)
                (tx_loads if role and role[0].startswith("tx") else rx_loads).append((element.value, role))
        bare = 0
        for element in self.passives:
            bottom = element.nets[1]
            if element.model != MIM or bottom in grounds or bottom in drawn:
                continue
            bare += 1
            role = roles.get(bottom)
            (tx_mims if role and role[0].startswith("tx") else rx_mims).append((mim_value(table, element), role))
        if bare:
            notes.append(f"{bare} MIMs without a drawn plate capacitor: {PLATE_FRACTION:.1%} of each added")

        # Flag gates that a transistor drives as well
        for stage in self.series + self.shunt:
            drivers = [f.name for f in self.fets if stage.gate in (f.nets[0], f.nets[2])
                       and f not in stage.instances]
            if drivers:
                notes.append(f"gate {stage.gate} is also driven by {', '.join(drivers)}; "
                             "the bound takes its feed alone")
        feed_forward = [self.across(table, stage) for stage in self.series]
        arm = Arm(name, series, shunt, series_wires, shunt_wires, feed_forward, rx_mims, notes, missing, rx_loads)
        tx = TxArm([self.width(s) for s in self.tx_series], [self.across(table, s) for s in self.tx_series],
                   [self.width(s) for s in self.tx_shunt], [self.across(table, s) for s in self.tx_shunt], tx_mims,
                   tx_loads)
        return arm, tx

    def match(self, table, kit=KIT_SPICE):
        """The kit spiral at ANT and the passives behind it down to VSS, as a Branch; None if there is none."""
        group = self.groups.find
        ends = {group("ant"), group("vss")}
        spirals = [e for e in self.elements if e.model and e.model.startswith(INDUCTOR_PREFIX)
                   and any(group(net) == group("ant") for net in e.nets)]
        if not spirals:
            return None
        if len(spirals) > 1:
            raise BoundError(f"{len(spirals)} kit spirals at ANT ({', '.join(e.name for e in spirals)})")
        spiral = spirals[0]

        # Read the spiral's R, L and C from the kit model
        path = Path(kit) / f"{spiral.model}.model.spice"
        if not path.is_file():
            raise BoundError(f"{path}: missing, so the spiral {spiral.name} at ANT cannot be counted")
        cells = read_cells([path])
        if spiral.model not in cells:
            raise BoundError(f"{path}: no .subckt {spiral.model}")
        model = cells[spiral.model]
        if len(model.ports) != len(spiral.nets):
            raise BoundError(f"{spiral.name}: {len(spiral.nets)} nets for the {len(model.ports)} ports of {model.name}")
        inner = flatten(cells, model.name, dict(zip(model.ports, spiral.nets)), f"{spiral.name}.", [])
        if not inner or any(e.model is not None for e in inner):
            raise BoundError(f"{path}: {model.name} is not a network of R, L and C")

        # Gather the passives behind the spiral, out to ANT and VSS
        nets = {net for net in spiral.nets if group(net) not in ends}
        picked = []
        grown = True
        while grown:
            grown = False
            for element in self.elements:
                if element.model not in (MIM, RESISTOR, None) or any(element is e for e in picked):
                    continue
                if nets & set(element.nets[:2]):
                    picked.append(element)
                    new = {net for net in element.nets[:2] if group(net) not in ends} - nets
                    nets |= new
                    grown = grown or bool(new)

        def node(net):
            if group(net) == group("ant"):
                return "ant"
            return "0" if group(net) == group("vss") or net in ("0", "gnd") else net

        elements, notes = [], []
        for element in inner + picked:
            if element.model == MIM:
                kind, value = "c", mim_value(table, element)
            elif element.model == RESISTOR:
                kind, value = "r", resistor_value(table, element, notes)
            else:
                kind, value = element.name.split(".")[-1][0], element.value
            elements.append((kind, node(element.nets[0]), node(element.nets[1]), value))
        inductance = sum(e.value for e in inner if e.name.split(".")[-1][0] == "l")
        return Branch(spiral.name, spiral.model, inductance, [e.name for e in picked], elements)


def resistor_value(table, element, notes):
    """res_high_po resistance: the table's fit at the drawn width, end_ohm + ohm_per_um l, over m."""
    width, length, count = element.get("w"), element.get("l"), element.get("m", 1)
    for entry in table["res_high_po"]["widths"]:
        if abs(entry["w_um"] - width) < 1e-6:
            return (entry["end_ohm"] + entry["ohm_per_um"] * length) / count
    note = f"res_high_po w={width:g} is not in the kit table: sheet resistance times l/w"
    if note not in notes:
        notes.append(note)
    return table["res_high_po"]["sheet_ohm_sq"] * length / width / count


def mim_value(table, element):
    """cap_mim_m3_1 capacitance: the table's area capacitance on the drawn sides grown by dw, times m."""
    mim = table["cap_mim_m3_1"]
    return (mim["ff_per_um2"] * (element.get("w") + mim["dw_um"]) * (element.get("l") + mim["dw_um"])
            * element.get("m", 1) * 1e-15)


