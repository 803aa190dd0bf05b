"""Netlist reader for the post scripts."""

import os
from pathlib import Path


class NetlistError(ValueError):
    """A netlist that is missing, or names a subcircuit that none of the files holds."""


def simulated_netlists(deck):
    """The deck that ran and every project file it includes, kit files left out."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    found, pending = [], [Path(deck)]
    while pending:
        path = pending.pop(0).resolve()
        if path in found or kit in path.parents:
            continue
        if not path.is_file():
            raise NetlistError(f"included netlist {path} is missing")
        found.append(path)
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() in (".include", ".inc"):
                pending.append(path.parent / words[1].strip('"\''))
    return [str(p) for p in found]


def joined_lines(path):
    """The file's lines with continuations joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Collect each subcircuit's ports and instance lines; the top level is under None.

    The first definition of a name wins, as in ngspice.
    """
    subcircuits = {None: {"ports": [], "instances": []}}
    for path in paths:
        name, skipping, control = None, False, False
        for line in joined_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()

            # Skip control blocks
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            if control or head == ".endc":
                continue
            if head == ".subckt":
                name = words[1].lower()
                skipping = name in subcircuits
                if not skipping:
                    subcircuits[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                                         "instances": []}
            elif head.startswith(".ends"):
                name, skipping = None, False
            elif head.startswith("x") and not skipping:
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                subcircuits[name]["instances"].append((head, nodes[:-1], nodes[-1]))
    return subcircuits


def flatten(subcircuits, cell, prefix, mapping, leaf, found):
    """Append (instance, model, top-level nodes) for every instance whose model leaf() accepts.

    A model that is neither a leaf nor a subcircuit must be a kit device; anything else is
    an error, since its devices would go unchecked.
    """
    for instance, nodes, model in subcircuits[cell]["instances"]:
        def net(node):
            if node in ("0", "gnd"):
                return "0"
            if node in mapping:
                return mapping[node]
            return f"{prefix}.{node}" if prefix else node
        name = f"{prefix}.{instance}" if prefix else instance
        if leaf(model):
            found.append((name, model, [net(n) for n in nodes]))
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], [net(n) for n in nodes]))
            flatten(subcircuits, model, name, inner, leaf, found)
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"no subcircuit {model} for {name}")
    return found


def devices_under(paths, instance, leaf):
    """Every leaf device inside the deck's top-level instance, with top-level node names."""
    subcircuits = read_subcircuits(paths)
    for name, nodes, model in subcircuits[None]["instances"]:
        if name == instance.lower():
            if model not in subcircuits:
                raise NetlistError(f"no subcircuit {model} for {name}")
            ports = subcircuits[model]["ports"]
            mapping = dict(zip(ports, ["0" if n in ("0", "gnd") else n for n in nodes]))
            return flatten(subcircuits, model, name, mapping, leaf, [])
    raise NetlistError(f"the deck has no instance {instance}")
