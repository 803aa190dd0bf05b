"""Figures of the zap while powered in TX mode."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import junctions, netlist, raw  # noqa: E402
import esd_post as esd  # noqa: E402

RAW = "zaptx.raw"
# The deck runs to 2 us; a transient that stopped before the feeds recovered is no figure
RUN_END = 2e-6
SHUNT_GATE = "xdut.xcore.fh"


def log(message):
    print(f"zaptx: {message}", flush=True)


def pin_peaks(run):
    """Highest and lowest voltage of ANT, TX and RX, and the shunt gate's highest."""
    peaks = {}
    for pin in ("ant", "tx", "rx"):
        wave = esd.voltage(run, pin)
        peaks[f"{pin}_max_v"] = float(np.max(wave))
        peaks[f"{pin}_min_v"] = float(np.min(wave))
    peaks["shunt_vgs_max_v"] = float(np.max(esd.voltage(run, SHUNT_GATE)))
    return peaks


def figures(run, devices):
    """Every printed figure of one run, and the largest pair's device and terminals."""
    if run.scale[-1] < RUN_END * (1 - 1e-6):
        raise raw.RawError(f"transient stopped at {run.scale[-1] * 1e6:.3f} us")
    found = pin_peaks(run)
    worst, worst_name, blocks = esd.largest_pairs(run, devices)
    found["pair_max_v"] = worst
    kit = [device for device in devices if junctions.is_kit_device(device[1])]
    found["well_forward_max_v"] = junctions.forward(run, junctions.junctions(kit))[0][0]
    return found, worst_name, blocks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read the netlist that ran
    netlists = sys.argv[1:] or netlist.simulated_netlists(folder / "run.sp")
    run = raw.read(folder / RAW)
    log(f"{len(run.scale)} points, {len(netlists)} netlists")

    # Flatten the switch under the deck's own pin names
    devices = netlist.devices_under(netlists, "xdut", esd.is_probed)
    log(f"{len(devices)} transistors, well diodes, resistors and MIMs")

    # Report the pins, the pairs and the wells
    found, worst_name, blocks = figures(run, devices)
    for block, (peak, label) in sorted(blocks.items()):
        log(f"largest pair in {block}: {peak:.3f} V, {label}")
    log(f"largest pair overall: {worst_name}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (raw.RawError, netlist.NetlistError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"zaptx: {error}")
