"""Zap figures of the esd bench."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import junctions, netlist, raw  # noqa: E402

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
MOS = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4}
DIODES = {"sky130_fd_pr__model__parasitic__diode_pw2dn": 2,
          "sky130_fd_pr__model__parasitic__diode_ps2dn": 2}
# Resistor ends and body; MIM top and bottom plates
PASSIVES = {"sky130_fd_pr__res_high_po": 3, "sky130_fd_pr__cap_mim_m3_1": 2,
            "sky130_fd_pr__cap_mim_m3_2": 2}
# A junction forward-biased past this conducts in silicon; the esd_wells row holds it
JUNCTION_FORWARD_MAX = 0.5
DEVICES = ["series1", "series2", "series3", "series4", "series5", "shunt"]


def is_probed(model):
    return model in MOS or model in DIODES or model in PASSIVES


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


def junction_forward(run, paths):
    """Largest forward bias of every junction of every device over the whole run."""
    return junctions.forward(run, junctions.listed(paths))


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
    except (raw.RawError, netlist.NetlistError, KeyError, IndexError, ValueError) as error:
        print(f"esd: {label} not measured: {error}", file=sys.stderr)
        return None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # Read the netlist that ran: the extracted RX core, or a schematic
    netlists = sys.argv[1:] or netlist.simulated_netlists(folder / "run.sp")
    run = raw.read(folder / "esd.raw")
    time = run.scale
    if time[-1] < END + 5e-6 - 1e-9:
        raise raw.RawError("esd transient stopped before 5 us past the pulse")
    print(f"esd: {len(time)} points, {len(netlists)} netlists")

    # Flatten the switch under the deck's own pin names
    devices = netlist.devices_under(netlists, "xdut", is_probed)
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

    # Check every junction for forward bias: wells, sources and drains
    rows = measure("well_forward_max_v", junction_forward, run, netlists)
    forward = []
    if rows is not None:
        print(f"esd: {len(rows)} junctions checked")
        print(f"well_forward_max_v = {rows[0][0]:.4f}")
        forward = [row for row in rows if row[0] > JUNCTION_FORWARD_MAX]
        for rank, row in enumerate(rows[:3], 1):
            print(f"esd: junction {rank}: {junctions.describe(row)}")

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
    for row in forward:
        print(f"esd: forward-biased past {JUNCTION_FORWARD_MAX} V: {junctions.describe(row)}")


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
    except (raw.RawError, netlist.NetlistError, KeyError) as error:
        raise SystemExit(f"esd: {error}")
