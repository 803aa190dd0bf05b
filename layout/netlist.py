# RX core netlist reader

"""Reads the hand-written RX core schematic for the layout script.

The drawn cell replaces the schematic's plain R and C lines (estimated wires and MIM plates) and
holds the kit's well diodes as physical junctions. `flatten` gives the devices that the layout
draws, with wire-joined nets merged; `lvs_schematic` writes the schematic that LVS compares.
"""

import argparse
import re
import sys
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM2 = "sky130_fd_pr__cap_mim_m3_2"
PWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
SUBSTRATE_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
TERMINALS = {NFET: 4, RESISTOR: 3, MIM: 2, MIM2: 2, PWELL_DIODE: 2, SUBSTRATE_DIODE: 2}
SIZES = {NFET: ("w", "l"), RESISTOR: ("w", "l"), MIM: ("w", "l"), MIM2: ("w", "l"), PWELL_DIODE: (),
         SUBSTRATE_DIODE: ()}
DIODES = {PWELL_DIODE, SUBSTRATE_DIODE}
TOP = "rx_core"
BLOCKS = ("rx_series", "rx_shunt", "detector")
SCALE = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SCALE[name]
    return value


class Element:
    """One line of a subcircuit: a kit device, a block instance or an estimate."""

    def __init__(self, name, nodes, model, params, line):
        self.name, self.nodes, self.model, self.params, self.line = name, nodes, model, params, line

    @property
    def estimate(self):
        return self.model in ("r", "c")


class Subcircuit:
    def __init__(self, name, ports):
        self.name, self.ports, self.elements = name, ports, []


# Read lines

def logical_lines(text):
    """Lines with continuations joined and comments dropped, with their line numbers."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number_, line.strip()))
    return lines


def element(tokens, where, subcircuits):
    """One element line, checked against its kind."""
    name = tokens[0].lower()
    plain = [t for t in tokens[1:] if "=" not in t]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not value:
                raise NetlistError(f"{where}: {name}: empty value of {key}")
            params[key.lower()] = value
    if name[0] in "rc":
        if len(plain) != 3 or params:
            raise NetlistError(f"{where}: {name}: an estimate takes two nodes and a value")
        number(plain[2])
        return Element(name, plain[:2], name[0], {"value": plain[2]}, where)
    if name[0] != "x" or len(plain) < 2:
        raise NetlistError(f"{where}: {name}: not a kit device, block or estimate")
    model, nodes = plain[-1], plain[:-1]
    if model in subcircuits:
        if params or len(nodes) != len(subcircuits[model].ports):
            count = len(subcircuits[model].ports)
            raise NetlistError(f"{where}: {name}: {model} takes {count} nodes")
        return Element(name, nodes, model, {}, where)
    if model not in TERMINALS:
        raise NetlistError(f"{where}: {name}: unknown model or block {model}")
    if len(nodes) != TERMINALS[model]:
        raise NetlistError(f"{where}: {name}: {model} takes {TERMINALS[model]} nodes, "
                           f"not {len(nodes)}")
    for key in SIZES[model]:
        if key not in params or number(params[key]) <= 0:
            raise NetlistError(f"{where}: {name}: no positive {key}")
    for key, value in params.items():
        number(value)
    return Element(name, nodes, model, params, where)


def read(text):
    """Subcircuits of a netlist, by name."""
    lines = logical_lines(text)
    # Take every block's ports first, so that an instance may come before its definition
    declared = {}
    for where, line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 3:
                raise NetlistError(f"line {where}: .subckt without ports")
            declared[tokens[1]] = Subcircuit(tokens[1], [t for t in tokens[2:] if "=" not in t])
    subcircuits, current = {}, None
    for where, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {where}: .subckt inside {current.name}")
            current = Subcircuit(tokens[1], declared[tokens[1]].ports)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {where}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"line {where}: element outside a subcircuit")
        else:
            current.elements.append(element(tokens, f"line {where}", declared))
    if current is not None:
        raise NetlistError(f"{current.name}: no .ends")
    for name in (TOP,) + BLOCKS:
        if name not in subcircuits:
            raise NetlistError(f"no subcircuit {name}")
    return subcircuits


# Merge estimated wires

class Nets:
    """Union of nodes joined by estimated wire resistors; ports name the union."""

    def __init__(self, preferred):
        self.parent, self.preferred = {}, preferred

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b, where):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.preferred and b in self.preferred:
            raise NetlistError(f"{where}: an estimated wire joins the ports {a} and {b}")
        if b in self.preferred or (a not in self.preferred and len(b) < len(a)):
            a, b = b, a
        self.parent[b] = a


class Device:
    """A drawn kit device of the flattened core."""

    def __init__(self, name, block, model, nets, params):
        self.name, self.block, self.model, self.nets, self.params = name, block, model, nets, params

    def size(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name}: no {key}")
            return default
        return number(self.params[key])

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets})"


def collect(subcircuits):
    """Kit devices and well diodes of rx_core, named by path, with estimated wires merged."""
    top = subcircuits[TOP]
    devices, wires, diodes = [], [], []

    def walk(cell, path, mapping, block):
        for item in cell.elements:
            nodes = [mapping.get(n, f"{path}{n}") for n in item.nodes]
            if item.model in subcircuits:
                inner = subcircuits[item.model]
                walk(inner, f"{path}{item.name}.", dict(zip(inner.ports, nodes)), item.model)
            elif item.model == "r":
                wires.append((nodes[0], nodes[1], f"{block} {item.name}"))
            elif item.model == "c":
                continue
            else:
                found = diodes if item.model in DIODES else devices
                found.append(Device(f"{path}{item.name}", block, item.model, nodes, item.params))

    walk(top, "", {p: p for p in top.ports}, TOP)
    nets = Nets(set(top.ports))
    for a, b, where in wires:
        nets.join(a, b, where)
    for device in devices + diodes:
        device.nets = [nets.find(n) for n in device.nets]
    return devices, diodes


def flatten(subcircuits):
    """Devices of rx_core with estimated wires merged, and the wells that the diodes name."""
    devices, diodes = collect(subcircuits)
    # Deep n-well of each p-well, and the deep n-wells that touch the substrate
    pwells = {d.nets[0]: d.nets[1] for d in diodes if d.model == PWELL_DIODE}
    dnwells = [d.nets[1] for d in diodes if d.model == SUBSTRATE_DIODE]
    return devices, pwells, dnwells


def read_files(paths):
    """Subcircuits of several netlist files, read as one."""
    return read("\n".join(Path(path).read_text() for path in paths))


# LVS schematic

def lvs_schematic(subcircuits, source):
    """The schematic that LVS compares: estimates and well diodes dropped, wires merged."""
    out = [f"* RX core for LVS",
           f"* Generated by layout/netlist.py from {source}; do not edit.",
           "* Estimated wire loads and MIM plates (plain R and C lines) are dropped and the nodes",
           "* that a wire joins are one net; the well diodes are the drawn wells' junctions.",
           ""]
    order = [TOP] + [n for n in subcircuits if n != TOP]
    for name in order:
        cell = subcircuits[name]
        nets = Nets(set(cell.ports))
        for item in cell.elements:
            if item.model == "r":
                nets.join(item.nodes[0], item.nodes[1], f"{name} {item.name}")
        out.append(f".subckt {name} {' '.join(cell.ports)}")
        for item in cell.elements:
            if item.estimate or item.model in DIODES:
                continue
            nodes = " ".join(nets.find(n) for n in item.nodes)
            params = " ".join(f"{k}={v}" for k, v in item.params.items())
            out.append(f"{item.name} {nodes} {item.model}" + (f" {params}" if params else ""))
        out.append(f".ends {name}")
        out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Write the RX core schematic that LVS compares")
    parser.add_argument("--netlist", nargs="+", default=["ip/rx_core.spice", "ip/detector.spice"])
    parser.add_argument("--out", default="build/layout/rx_core_lvs.spice")
    args = parser.parse_args()
    subcircuits = read_files(args.netlist)
    text = lvs_schematic(subcircuits, " and ".join(args.netlist))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    kept = sum(1 for l in text.splitlines() if l.startswith("x"))
    print(f"lvs schematic: {kept} elements written to {args.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"lvs schematic: {error}")
