# Metal drop of the zap path

"""Prints the drop that the RX core's wiring adds to the 1.2 A zap path.

The switch simulates the core extracted with capacitance only (layout/extracted.py), which
leaves out the resistance of metal, vias and contacts. This script forces 1.2 A into ANT of two
netlists of the same layout and prints ANT's voltage in each: Magic's extraction with wire
resistance (from `signoff extract signoff/rx_core.toml rx_core`) and the capacitance-only
netlist. The difference is the wiring's drop at 1.2 A, and divided by 1.2 A its resistance.

The capacitance-only netlist's well diodes, which the other has not, are left out, and every
transistor stands as a linear resistor from drain to source of 1 kohm um / W, about an
on device's drop in a zap (2.5 mm takes 0.4 ohm, 0.5 V at 1.2 A), so that the 3,000 fingers and
63,000 wire resistors solve as one linear network; an operating point of the real devices did
not converge in 30 minutes. The current sharing among fingers, which sets the wiring's drop,
follows the wiring and the fingers' equal resistance.

Usage: python3 tools/metal_drop.py --rc build/extracted/rx_core.spice
           [--c build/layout/rx_core_extracted.spice]
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ZAP_A = 1.2
# On resistance per width of a finger, ohm um
ON_OHM_UM = 1000.0
NFET = "sky130_fd_pr__nfet_01v8"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

DECK = """metal drop at {current} A
.lib {kit}/sky130.lib.spice tt
.include {netlist}
.option num_threads=1 rshunt=1e12
.temp 27
vseries gseries 0 0
vshunt gshunt 0 0
vdd vdd 0 1.8
izap 0 ant dc {current}
xcore ant rx gseries gshunt zdnw vdd 0 rx_core
rzdnw zdnw vdd 10k
.control
op
print v(ant) v(rx)
.endc
.end
"""


def linear(text):
    """The netlist with every transistor as its on resistance and no well diodes."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and "__model__parasitic__diode_" in words[3]:
            continue
        if len(words) > 5 and words[5] == NFET:
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            width = float(params["w"]) * float(params.get("m", "1"))
            lines.append(f"r{words[0]} {words[1]} {words[3]} {ON_OHM_UM / width:.6g}")
            count += 1
        else:
            lines.append(line)
    if not count:
        raise SystemExit("metal drop: no transistors found")
    return "\n".join(lines) + "\n", count


def ant_voltage(netlist):
    """ANT's voltage with 1.2 A forced in, from one ngspice run."""
    with tempfile.TemporaryDirectory() as folder:
        text, count = linear(Path(netlist).read_text())
        print(f"metal drop: {count} transistors of {netlist} as resistors", flush=True)
        (Path(folder) / "core.spice").write_text(text)
        deck = Path(folder) / "drop.sp"
        deck.write_text(DECK.format(current=ZAP_A, kit=KIT, netlist=Path(folder) / "core.spice"))
        result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                                cwd=folder, timeout=1800)
    found = re.search(r"^v\(ant\)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    if result.returncode or not found:
        sys.exit(f"metal drop: ngspice failed on {netlist}:\n{result.stdout[-2000:]}"
                 f"{result.stderr[-2000:]}")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description="Print the RX core wiring's drop at 1.2 A")
    parser.add_argument("--rc", required=True, help="Magic's extraction with wire resistance")
    parser.add_argument("--c", default="build/layout/rx_core_extracted.spice")
    args = parser.parse_args()
    for path in (args.rc, args.c):
        if not Path(path).is_file():
            sys.exit(f"metal drop: {path} is missing")
    print(f"metal drop: {ZAP_A} A into ANT, tt, 27 C", flush=True)
    with_wires = ant_voltage(args.rc)
    print(f"metal drop: ANT {with_wires:.4f} V with wire resistance ({args.rc})", flush=True)
    without = ant_voltage(args.c)
    print(f"metal drop: ANT {without:.4f} V with capacitance only ({args.c})", flush=True)
    drop = with_wires - without
    print(f"wiring_drop_v = {drop:.4f}")
    print(f"wiring_resistance_ohm = {drop / ZAP_A:.4f}")


if __name__ == "__main__":
    main()
