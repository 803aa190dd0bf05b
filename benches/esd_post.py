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
CONDUCTING_VGS = 1.0
SETTLE = 50e-9
TOP = "riesel_guard"
MOS = {"sky130_fd_pr__nfet_01v8": 4, "sky130_fd_pr__pfet_01v8": 4}
DIODES = {"sky130_fd_pr__model__parasitic__diode_pw2dn": 2,
          "sky130_fd_pr__model__parasitic__diode_ps2dn": 2}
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
    """List every transistor and well diode with its top-level node names."""
    for instance, nodes, model in subcircuits[cell]["instances"]:
        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return mapping.get(node, f"{prefix}.{node}")
        if model in MOS or model in DIODES:
            found.append((f"{prefix}.{instance}", model, [net(n) for n in nodes]))
        elif model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], [net(n) for n in nodes]))
            flatten(subcircuits, model, f"{prefix}.{instance}", inner, found)
        elif not model.startswith("sky130_fd_pr__"):
            raise SystemExit(f"esd: no subcircuit {model} for {prefix}.{instance}")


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlists = sys.argv[1:] or sorted(str(p) for p in (ROOT / "ip").glob("*.spice"))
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
    print(f"esd: {len(devices)} transistors and well diodes")

    # Find the largest voltage across any terminal pair
    worst, worst_name = 0.0, ""
    for name, model, nodes in devices:
        waves = [voltage(run, n) for n in nodes]
        for i in range(len(waves)):
            for j in range(i + 1, len(waves)):
                peak = float(np.max(np.abs(waves[i] - waves[j])))
                if peak > worst:
                    worst, worst_name = peak, f"{name} {nodes[i]}-{nodes[j]}"
    print(f"esd: largest pair {worst_name}")

    # Report the antenna peak
    ant = voltage(run, "ant")
    print(f"ant_max_v = {np.max(ant):.4f}")
    print(f"pair_max_v = {worst:.4f}")

    # Locate the RX devices
    rx = {f"series{k}": (["ant", "xdut.xrxseries.n1", "xdut.xrxseries.n2", "xdut.xrxseries.n3",
                          "xdut.xrxseries.n4", "rx"][k - 1],
                         f"xdut.f{k}",
                         ["xdut.xrxseries.n1", "xdut.xrxseries.n2", "xdut.xrxseries.n3",
                          "xdut.xrxseries.n4", "rx"][k - 1]) for k in range(1, 6)}
    rx["shunt"] = ("rx", "xdut.fh", "0")

    # Time each device's turn-on
    times = []
    for device in DEVICES:
        drain, gate, source = (voltage(run, n) for n in rx[device])
        on = first_time(time, (gate - source >= CONDUCTING_VGS) & (time >= START))
        if on is None:
            raise SystemExit(f"esd: rx_{device} never reaches V_GS {CONDUCTING_VGS} V")
        times.append(on - START)
    print(f"t_on_ns = {max(times) * 1e9:.3f}")

    # Fit the hold decay after the pulse
    hold = voltage(run, "xdut.xdetector.h")
    after = time >= END + SETTLE
    t0, h0 = time[after][0], hold[after][0]
    if h0 <= 0.1:
        raise SystemExit(f"esd: hold node holds only {h0:.3f} V after the pulse")
    fallen = first_time(time[after], hold[after] <= h0 / np.e)
    if fallen is not None:
        tau = fallen - t0
    else:
        tau = (time[-1] - t0) / np.log(h0 / max(hold[-1], 1e-6))
    print(f"hold_start_v = {h0:.4f}")
    print(f"hold_tau_us = {tau * 1e6:.4f}")

    # Tabulate the RX devices at the antenna peak and on the plateau
    peak = int(np.argmax(ant))
    plateau = int(np.argmin(np.abs(time - (START + EDGE + 0.8 * WIDTH))))
    for device in DEVICES:
        drain, gate, source = (voltage(run, n) for n in rx[device])
        for label, index in (("peak", peak), ("plateau", plateau)):
            print(f"rx_{device}_vds_{label} = {drain[index] - source[index]:.4f}")
            print(f"rx_{device}_vdg_{label} = {drain[index] - gate[index]:.4f}")
            print(f"rx_{device}_vgs_{label} = {gate[index] - source[index]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, KeyError) as error:
        raise SystemExit(f"esd: {error}")
