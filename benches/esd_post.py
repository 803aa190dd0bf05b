"""Zap figures of the esd bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import raw  # noqa: E402

START = 10e-9
EDGE = 10e-9
WIDTH = 100e-9
END = START + 2 * EDGE + WIDTH
# A device conducts once its V_GS passes 1 V, above the kit threshold at every corner
CONDUCTING_VGS = 1.0
SETTLE = 50e-9
# Norton pulser of the deck: 1.32 A in parallel with 50 ohm
PULSER_A = 1.32
PULSER_OHM = 50.0
TOP = "riesel_guard"
MOS = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4}
DIODES = {"sky130_fd_pr__model__parasitic__diode_pw2dn": 2,
          "sky130_fd_pr__model__parasitic__diode_ps2dn": 2}
# Resistor ends and body; MIM top and bottom plates
PASSIVES = {"sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2}
# A well junction forward-biased past this conducts in silicon; the esd_wells row holds it
WELL_FORWARD_MAX = 0.5
DEVICES = ["series1", "series2", "series3", "series4", "series5", "shunt"]


def read_subcircuits(paths):
    """Collect each subcircuit's ports and instance lines."""
    subcircuits = {}
    for path in paths:
        lines = []
        for line in Path(path).read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                subcircuits[name] = {"ports": [w.lower() for w in words[2:] if "=" not in w],
                                     "instances": []}
            elif head.startswith(".ends"):
                name = None
            elif name and head.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                subcircuits[name]["instances"].append((head, nodes[:-1], nodes[-1]))
    return subcircuits


def flatten(subcircuits, cell, prefix, mapping, found):
    """List every transistor, well diode, resistor and MIM with its top-level node names."""
    for instance, nodes, model in subcircuits[cell]["instances"]:
        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return mapping.get(node, f"{prefix}.{node}")
        if model in MOS or model in DIODES or model in PASSIVES:
            found.append((f"{prefix}.{instance}", model, [net(n) for n in nodes]))
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], [net(n) for n in nodes]))
            flatten(subcircuits, model, f"{prefix}.{instance}", inner, found)
        elif not model.startswith("sky130_fd_pr__"):
            raise SystemExit(f"esd: no subcircuit {model} for {prefix}.{instance}")


def simulated_netlists(deck):
    """The deck that ran and every project file it includes, kit files left out."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    found, pending = [], [Path(deck)]
    while pending:
        path = pending.pop(0).resolve()
        if path in found or kit in path.parents:
            continue
        if not path.is_file():
            raise raw.RawError(f"included netlist {path} is missing")
        found.append(path)
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0].lower() in (".include", ".inc"):
                pending.append(path.parent / words[1].strip('"\''))
    return [str(p) for p in found]


def voltage(run, node):
    if node == "0":
        return np.zeros_like(run.scale)
    for key in (node, f"v({node})"):
        if key in run.vectors:
            return run.vectors[key]
    raise raw.RawError(f"esd.raw lacks node {node}")


def first_time(time, condition):
    index = np.flatnonzero(condition)
    return time[index[0]] if index.size else None


def plateau_index(time):
    """Index 80% of the way along the plateau."""
    return int(np.argmin(np.abs(time - (START + EDGE + 0.8 * WIDTH))))


def terminal_pairs(model, count):
    """Pairs that stress a device: every pair, but a resistor's two ends only against its body."""
    if model == "sky130_fd_pr__res_high_po":
        return [(0, 2), (1, 2)]
    return [(i, j) for i in range(count) for j in range(i + 1, count)]


def largest_pairs(run, devices):
    """Largest voltage across any terminal pair, overall and per block."""
    worst, worst_name, blocks = 0.0, "", {}
    for name, model, nodes in devices:
        waves = [voltage(run, n) for n in nodes]
        block = name.split(".")[1]
        for i, j in terminal_pairs(model, len(waves)):
                peak = float(np.max(np.abs(waves[i] - waves[j])))
                label = f"{name} {nodes[i]}-{nodes[j]}"
                if peak > blocks.get(block, (0.0, ""))[0]:
                    blocks[block] = (peak, label)
                if peak > worst:
                    worst, worst_name = peak, label
    return worst, worst_name, blocks


def well_forward(run, devices):
    """Largest forward bias of each well junction (anode less cathode)."""
    found = []
    for name, model, nodes in devices:
        if model in DIODES:
            anode, cathode = (voltage(run, n) for n in nodes)
            found.append((float(np.max(anode - cathode)), name, nodes))
    if not found:
        raise raw.RawError("no well junctions found")
    return sorted(found, reverse=True)


def hold_rise(run, node="xdut.xcore.hold"):
    """H's rise from before the pulse to the pulse's end."""
    time = run.scale
    hold = voltage(run, node)
    before = hold[np.searchsorted(time, START) - 1]
    return float(hold[np.searchsorted(time, END)] - before)


def turn_on(run, rx):
    """Time from the pulse's start until every RX device reaches V_GS 1 V."""
    time = run.scale
    times = []
    for device in DEVICES:
        drain, gate, source = (voltage(run, n) for n in rx[device])
        on = first_time(time, (gate - source >= CONDUCTING_VGS) & (time >= START))
        if on is None:
            raise raw.RawError(f"rx_{device} never reaches V_GS {CONDUCTING_VGS} V")
        times.append(on - START)
    return max(times)


def hold_decay(run):
    """Fit the hold node's time constant from its decay after the pulse."""
    time = run.scale
    hold = voltage(run, "xdut.xcore.hold")
    after = time >= END + SETTLE
    t0, h0 = time[after][0], hold[after][0]
    if h0 <= 0.1:
        raise raw.RawError(f"hold node holds only {h0:.3f} V after the pulse")
    fallen = first_time(time[after], hold[after] <= h0 / np.e)
    if fallen is not None:
        return h0, fallen - t0
    if hold[-1] <= 0 or hold[-1] >= h0:
        raise raw.RawError("hold node does not decay")
    return h0, (time[-1] - t0) / np.log(h0 / hold[-1])


def measure(label, function, *arguments):
    """Run one measurement; report a failure instead of a number."""
    try:
        return function(*arguments)
    except (raw.RawError, KeyError, IndexError, ValueError) as error:
        print(f"esd: {label} not measured: {error}", file=sys.stderr)
        return None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # Read the netlist that ran: the extracted RX core, or a schematic
    netlists = sys.argv[1:] or simulated_netlists(folder / "run.sp")
    run = raw.read(folder / "esd.raw")
    time = run.scale
    if time[-1] < END + 5e-6 - 1e-9:
        raise raw.RawError("esd transient stopped before 5 us past the pulse")
    print(f"esd: {len(time)} points, {len(netlists)} netlists")

    # Flatten the top level
    subcircuits = read_subcircuits(netlists)
    top = subcircuits[TOP]
    pins = ["ant", "tx", "rx", "txen", "rxen", "vdd", "0"]
    devices = []
    flatten(subcircuits, TOP, "xdut", dict(zip(top["ports"], pins)), devices)
    print(f"esd: {len(devices)} transistors, well diodes, resistors and MIMs")

    # Report the antenna peak
    ant = measure("ant_max_v", voltage, run, "ant")
    if ant is not None:
        print(f"ant_max_v = {np.max(ant):.4f}")

    # Report the current the pulser delivers on the plateau
    if ant is not None:
        delivered = PULSER_A - ant[plateau_index(time)] / PULSER_OHM
        print(f"zap_plateau_a = {delivered:.4f}")

    # Find the largest voltage across any terminal pair
    pairs = measure("pair_max_v", largest_pairs, run, devices)
    if pairs is not None:
        worst, worst_name, blocks = pairs
        for block, (peak, label) in sorted(blocks.items()):
            print(f"esd: largest pair in {block}: {peak:.3f} V, {label}")
        print(f"pair_max_v = {worst:.4f}")

    # Check every well junction for forward bias
    wells = measure("well_forward_max_v", well_forward, run, devices)
    forward = []
    if wells is not None:
        print(f"well_forward_max_v = {wells[0][0]:.4f}")
        forward = [w for w in wells if w[0] > WELL_FORWARD_MAX]
        for bias, name, nodes in wells[:3]:
            print(f"esd: well junction {name} {nodes[0]}-{nodes[1]} forward {bias:.3f} V")

    # Locate the RX devices
    stack = ["ant", "xdut.xcore.node1", "xdut.xcore.upper", "xdut.xcore.mid",
             "xdut.xcore.node4", "rx"]
    rx = {f"series{k}": (stack[k - 1], f"xdut.xcore.f{k}", stack[k]) for k in range(1, 6)}
    rx["shunt"] = ("rx", "xdut.xcore.fh", "0")

    # Time each device's turn-on
    on = measure("t_on_ns", turn_on, run, rx)
    if on is not None:
        print(f"t_on_ns = {on * 1e9:.3f}")

    # Fit the hold decay after the pulse
    rise = measure("hold_rise_v", hold_rise, run)
    if rise is not None:
        print(f"hold_rise_v = {rise:.4f}")
    hold = measure("hold_tau_us", hold_decay, run)
    if hold is not None:
        print(f"hold_start_v = {hold[0]:.4f}")
        print(f"hold_tau_us = {hold[1] * 1e6:.4f}")

    # Tabulate the RX devices at the antenna peak and on the plateau
    if ant is not None:
        table(run, rx, ant)
    for bias, name, _ in forward:
        print(f"esd: well junction {name} forward-biased past {WELL_FORWARD_MAX} V: {bias:.3f} V")


def table(run, rx, ant):
    """Print each RX device's V_DS, V_DG and V_GS at the peak and on the plateau."""
    time = run.scale
    indices = (("peak", int(np.argmax(ant))), ("plateau", plateau_index(time)))
    for device in DEVICES:
        waves = measure(f"rx_{device}", lambda: [voltage(run, n) for n in rx[device]])
        if waves is None:
            continue
        drain, gate, source = waves
        for label, index in indices:
            print(f"rx_{device}_vds_{label} = {drain[index] - source[index]:.4f}")
            print(f"rx_{device}_vdg_{label} = {drain[index] - gate[index]:.4f}")
            print(f"rx_{device}_vgs_{label} = {gate[index] - source[index]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, KeyError) as error:
        raise SystemExit(f"esd: {error}")
