# RX core extracted netlist

"""Turns Magic's extraction of the drawn RX core into the netlist that the switch simulates.

Magic gives every finger, resistor segment and MIM of the layout, flat, with the labelled nets'
names and every coupling capacitance. This script
  - merges the fingers of each device into one instance with m, and names it as in the schematic;
  - keeps resistor segments as drawn; the first takes the schematic resistor's name, the
    others add _segment2, _segment3 and so on;
  - puts the kit's pw2dn and ps2dn diodes back in place of the linear capacitance that Magic
    counts between a p-well and its deep n-well or a deep n-well and the substrate, with the
    area that Magic counted (120 aF/um^2);
  - groups the devices under the schematic's block instances, so that instance paths such as
    xdut.xcore.xrxseries.xpw1 stay as in the schematic, and keeps every net at the top of rx_core.

Usage: python3 layout/extracted.py [--magic FILE] [--netlist ip/rx_core.spice ip/detector.spice]
           [--out FILE]
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import netlist  # noqa: E402

# Magic's well capacitance per area (sky130A tech, defaultareacap of dnwell and of a p-well in it)
WELL_AF_PER_UM2 = 120.0
# Magic's names of the kit resistor by width
RESISTOR_WIDTHS = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_high_po_0p69": 0.69,
                   "sky130_fd_pr__res_high_po_1p41": 1.41, "sky130_fd_pr__res_high_po_2p85": 2.85,
                   "sky130_fd_pr__res_high_po_5p73": 5.73}
# A drawn size agrees with the schematic's within this
SIZE_TOLERANCE = 0.01


class ExtractionError(ValueError):
    pass


class Part:
    """One element of Magic's netlist."""

    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params


# Read Magic's netlist

def read_magic(text):
    """Ports, devices and capacitors of Magic's flat subcircuit."""
    ports, devices, capacitors = None, [], []
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError("more than one subcircuit in Magic's netlist")
            ports = words[2:]
        elif head.startswith(".ends") or head == ".end":
            continue
        elif head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            devices.append(Part(words[0], plain[:-1], plain[-1], params))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"capacitor line not understood: {line}")
            capacitors.append(Part(words[0], words[1:3], "c", {"value": words[3]}))
        else:
            raise ExtractionError(f"line not understood: {line}")
    if ports is None:
        raise ExtractionError("no subcircuit in Magic's netlist")
    if not devices:
        raise ExtractionError("no devices in Magic's netlist")
    return ports, devices, capacitors


# Name nets and devices as in the schematic

def label(net):
    """The text that the layout writes on a net's track."""
    return net.replace(".", "_")


def unnamed(node):
    """Magic names a net that carries no label by its position, ending in #."""
    return node.endswith("#")


def resistor_chains(resistors):
    """Series chains of resistor segments between named nets, through unnamed joints."""
    at = defaultdict(list)
    for part in resistors:
        for node in part.nodes[:2]:
            at[node].append(part)
    for node, parts in at.items():
        if unnamed(node) and len(parts) != 2:
            raise ExtractionError(f"unnamed net {node} joins {len(parts)} resistor ends, not 2")
    chains, used = [], set()
    for part in resistors:
        if part.name in used or all(unnamed(n) for n in part.nodes[:2]):
            continue
        start = part.nodes[1] if unnamed(part.nodes[0]) else part.nodes[0]
        chain, node, current = [], start, part
        while True:
            used.add(current.name)
            chain.append(current)
            node = current.nodes[1] if current.nodes[0] == node else current.nodes[0]
            if not unnamed(node):
                break
            current = next(p for p in at[node] if p.name != current.name)
        chains.append((start, node, chain))
    missing = [p.name for p in resistors if p.name not in used]
    if missing:
        raise ExtractionError(f"resistor segments with no named end: {missing[:5]}")
    return chains


def number(text):
    return netlist.number(text)


def match_transistors(parts, schematic, rename):
    """Merge fingers by terminals and give each group its schematic device."""
    groups = defaultdict(list)
    for part in parts:
        d, g, s, b = (rename(n) for n in part.nodes)
        groups[(g, b, frozenset((d, s)), number(part.params["l"]))].append((d, s, part))
    wanted = {}
    for device in schematic:
        d, g, s, b = device.nets
        key = (g, b, frozenset((d, s)), device.size("l"))
        if key in wanted:
            raise ExtractionError(f"{device.name} and {wanted[key].name} share their terminals")
        wanted[key] = device
    lines = {}
    for key, fingers in groups.items():
        device = wanted.pop(key, None)
        if device is None:
            raise ExtractionError(f"no schematic transistor on {sorted(key[2])}, gate {key[0]}")
        drawn = sum(number(p.params["w"]) for _, _, p in fingers)
        planned = device.size("w") * device.size("m", 1)
        if abs(drawn / planned - 1) > SIZE_TOLERANCE:
            raise ExtractionError(f"{device.name}: drawn width {drawn:g} um, schematic {planned:g}")
        widths = {number(p.params["w"]) for _, _, p in fingers}
        if len(widths) != 1:
            raise ExtractionError(f"{device.name}: fingers of unequal width {sorted(widths)}")
        # Take each finger's junctions at the schematic's drain and source
        d, g, s, b = device.nets
        count = len(fingers)
        junction = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
        for drain, _, part in fingers:
            turned = drain != d
            for name, other in (("ad", "as"), ("as", "ad"), ("pd", "ps"), ("ps", "pd")):
                junction[name] += number(part.params[other if turned else name]) / count
        lines[device.name] = (f"{local(device.name)} {d} {g} {s} {b} {device.model} "
                              f"w={widths.pop():g} l={key[3]:g} "
                              + " ".join(f"{k}={v:.4g}" for k, v in junction.items())
                              + f" m={count}")
    if wanted:
        raise ExtractionError(f"schematic transistors not drawn: {[d.name for d in wanted.values()]}")
    return lines


def match_resistors(parts, schematic, rename):
    """Give each chain of segments its schematic resistor; segments keep their drawn lengths."""
    for part in parts:
        if part.model not in RESISTOR_WIDTHS:
            raise ExtractionError(f"{part.name}: unknown resistor {part.model}")
    wanted = {}
    for device in schematic:
        a, b, body = device.nets
        key = (frozenset((a, b)), body, device.size("w"))
        if key in wanted:
            raise ExtractionError(f"{device.name} and {wanted[key].name} share their terminals")
        wanted[key] = device
    lines, joints = {}, {}
    for start, end, chain in resistor_chains(parts):
        bodies = {rename(p.nodes[2]) for p in chain}
        widths = {RESISTOR_WIDTHS[p.model] for p in chain}
        if len(bodies) != 1 or len(widths) != 1:
            raise ExtractionError(f"segments from {start} to {end} differ in body or width")
        key = (frozenset((rename(start), rename(end))), bodies.pop(), widths.pop())
        device = wanted.pop(key, None)
        if device is None:
            raise ExtractionError(f"no schematic resistor from {rename(start)} to {rename(end)}")
        name, node, body = local(device.name), start, key[1]
        for index, part in enumerate(chain, 1):
            other = part.nodes[1] if part.nodes[0] == node else part.nodes[0]
            if unnamed(other):
                joints[other] = f"{label(device.name)}_joint{index}"
            # The first segment keeps the schematic's name, for probes of its noise
            segment = name if index == 1 else f"{name}_segment{index}"
            lines[f"{device.name}#{index}"] = (device.name, f"{segment} {{{node}}} {{{other}}} "
                                               f"{body} sky130_fd_pr__res_high_po "
                                               f"w={key[2]:g} l={number(part.params['l']):g}")
            node = other
    if wanted:
        raise ExtractionError(f"schematic resistors not drawn: {[d.name for d in wanted.values()]}")
    return lines, joints


def match_mims(parts, schematic, rename):
    """Give each MIM its schematic device by its kind and plates."""
    wanted = {(d.model, *d.nets): d for d in schematic}
    lines = {}
    for part in parts:
        top, bottom = (rename(n) for n in part.nodes)
        device = wanted.pop((part.model, top, bottom), None)
        if device is None:
            raise ExtractionError(f"{part.name}: no schematic MIM with top {top}, bottom {bottom}")
        for key in ("w", "l"):
            if abs(number(part.params[key]) / device.size(key) - 1) > SIZE_TOLERANCE:
                raise ExtractionError(f"{device.name}: drawn {key} {part.params[key]}, "
                                      f"schematic {device.size(key):g}")
        lines[device.name] = (f"{local(device.name)} {top} {bottom} {device.model} "
                              f"w={number(part.params['w']):g} l={number(part.params['l']):g}")
    if wanted:
        raise ExtractionError(f"schematic MIMs not drawn: {[d.name for d in wanted.values()]}")
    return lines


def local(name):
    """A device's name inside its block."""
    return name.rsplit(".", 1)[-1]


def block_of(name):
    return name.split(".")[0] if "." in name else ""


# Well junctions

def junctions(diodes, capacitors):
    """Each schematic well diode with the area that Magic counted between its two nets."""
    counted = defaultdict(float)
    for part in capacitors:
        counted[frozenset(part.nodes)] += number(part.params["value"])
    pairs = defaultdict(list)
    for diode in diodes:
        pairs[frozenset(diode.nets)].append(diode)
    lines, taken = {}, set()
    for pair, group in pairs.items():
        if pair not in counted:
            raise ExtractionError(f"no capacitance between {sorted(pair)} for "
                                  f"{[d.name for d in group]}")
        taken.add(pair)
        area = counted[pair] / (WELL_AF_PER_UM2 * 1e-18)
        planned = sum(d.size("area") for d in group)
        # Share the drawn area in the schematic's proportion; keep each well's shape
        for diode in group:
            share = diode.size("area") / planned
            scale = area * share / diode.size("area")
            perimeter = diode.size("perim") * scale ** 0.5
            anode, cathode = diode.nets
            lines[diode.name] = (f"{local(diode.name)} {anode} {cathode} {diode.model} "
                                 f"area={area * share:.4g} perim={perimeter:.4g}")
    return lines, taken


# Write

def extracted(magic_text, subcircuits, source):
    ports, parts, capacitors = read_magic(magic_text)
    devices, diodes = netlist.collect(subcircuits)
    top = subcircuits[netlist.TOP]
    if sorted(ports) != sorted(top.ports):
        raise ExtractionError(f"Magic's ports {ports} are not the schematic's {top.ports}")
    # Name the schematic's nets as the layout labels them
    for device in devices + diodes:
        device.nets = [label(n) for n in device.nets]
    named = {n for d in devices + diodes for n in d.nets} | set(top.ports)

    def rename(node):
        if node not in named:
            raise ExtractionError(f"Magic's net {node} has no schematic net")
        return node

    by_model = defaultdict(list)
    for part in parts:
        kind = ("nfet" if part.model == netlist.NFET else
                "resistor" if part.model in RESISTOR_WIDTHS else
                "mim" if part.model in (netlist.MIM, netlist.MIM2) else part.model)
        by_model[kind].append(part)
    unknown = set(by_model) - {"nfet", "resistor", "mim"}
    if unknown:
        raise ExtractionError(f"devices the schematic has no kind for: {sorted(unknown)}")
    schematic = defaultdict(list)
    for device in devices:
        schematic[device.model].append(device)
    transistors = match_transistors(by_model["nfet"], schematic[netlist.NFET], rename)
    resistors, joints = match_resistors(by_model["resistor"], schematic[netlist.RESISTOR], rename)
    mims = match_mims(by_model["mim"], schematic[netlist.MIM] + schematic[netlist.MIM2],
                      rename)

    def net(node):
        return joints[node] if node in joints else rename(node)

    caps = [(net(c.nodes[0]), net(c.nodes[1]), c.params["value"]) for c in capacitors]
    wells, taken = junctions(diodes, [netlist_part(a, b, v) for a, b, v in caps])
    kept = [(a, b, v) for a, b, v in caps
            if frozenset((a, b)) not in taken and a != b and number(v) > 0]
    # Group the devices under their block instances
    blocks = defaultdict(list)
    for name, line in list(transistors.items()) + list(mims.items()) + list(wells.items()):
        blocks[block_of(name)].append(line)
    for _, (name, line) in sorted(resistors.items()):
        line = re.sub(r"\{([^}]*)\}", lambda m: net(m.group(1)), line)
        blocks[block_of(name)].append(line)
    instances = {i.name: i.model for i in top.elements if i.model in subcircuits}
    if set(blocks) - set(instances):
        raise ExtractionError(f"devices outside the blocks: {sorted(set(blocks) - set(instances))}")
    wiring = sum(number(v) for _, _, v in kept)
    known = named | set(joints.values())
    out = ["* RX core, extracted from the layout",
           f"* Generated by layout/extracted.py from Magic's extraction of the drawn core and "
           f"{source}; do not edit.",
           "* Devices keep their schematic names under their block instances; every net lies at",
           "* the top of rx_core. Well diodes stand for the junction capacitance that Magic counts.",
           f"* {len(kept)} wiring capacitors, {wiring * 1e12:.3f} pF in all.",
           "",
           f".subckt {netlist.TOP} {' '.join(top.ports)}"]
    for instance, model in instances.items():
        lines = blocks.get(instance, [])
        used = sorted({w for line in lines for w in line.split()[1:] if w in known})
        out.append(f"{instance} {' '.join(used)} {model}_extracted")
    for index, (a, b, v) in enumerate(kept):
        out.append(f"cwire{index} {a} {b} {v}")
    out.append(f".ends {netlist.TOP}")
    for instance, model in instances.items():
        lines = blocks.get(instance, [])
        used = sorted({w for line in lines for w in line.split()[1:] if w in known})
        out += ["", f".subckt {model}_extracted {' '.join(used)}"] + lines + [f".ends {model}_extracted"]
    return "\n".join(out) + "\n"


def netlist_part(a, b, value):
    return Part("c", [a, b], "c", {"value": value})


def main():
    parser = argparse.ArgumentParser(description="Write the RX core's extracted netlist")
    parser.add_argument("--magic", default="build/layout/magic/rx_core_magic.spice")
    parser.add_argument("--netlist", nargs="+", default=["ip/rx_core.spice", "ip/detector.spice"])
    parser.add_argument("--out", default="build/layout/rx_core_extracted.spice")
    args = parser.parse_args()
    subcircuits = netlist.read_files(args.netlist)
    text = extracted(Path(args.magic).read_text(), subcircuits, " and ".join(args.netlist))
    Path(args.out).write_text(text)
    count = sum(1 for line in text.splitlines() if line[:1] in "xc")
    print(f"extracted: {count} elements written to {args.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, netlist.NetlistError) as error:
        sys.exit(f"extracted: {error}")
