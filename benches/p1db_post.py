"""Compression figures of the p1db bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import junctions, netlist, raw, rf  # noqa: E402

FREQUENCY = 0.9e9
FIRST = 100e-9
STEP = 1.2e-6
POWERS = [0, 20, 22, 24]
PERIODS = 20
GATES = ["f1", "f2", "f3", "f4", "f5"]

# Nodes whose DC shift is printed: H, both select buses, every RX gate
NODES = {
    "h": "v(xdut.xcore.hold)",
    "bus": "v(xdut.grx_series)",
    "shunt_bus": "v(xdut.gtx_shunt)",
    "fh": "v(xdut.xcore.fh)",
}
NODES.update({gate: f"v(xdut.xcore.{gate})" for gate in GATES})

# Earlier window for the drift at a step's end
DRIFT_LEAD = 200e-9

# Top RX series gate and the current through its gate resistor into it
TOP_GATE = "v(xdut.xcore.f1)"
TOP_GATE_CURRENT = "i(@r.xdut.xcore.xrxseries.xrg1.rbody[i])"

# Junction check: the deck's second transient repeats the staircase to the 20 dBm step's
# end and saves every node over its last JUNCTION_WINDOW
JUNCTION_RUN = "p1db_junctions.raw"
JUNCTION_WINDOW = 300e-9
JUNCTION_FORWARD_MAX = 0.5


def step_end(index):
    return FIRST + index * STEP


def log(message):
    print(f"p1db post: {message}", file=sys.stderr, flush=True)


def junction_check(folder, stop):
    """Every junction's largest forward bias over the window before stop, largest first."""
    found = junctions.listed(netlist.simulated_netlists(folder / "run.sp"))
    run = raw.read(folder / JUNCTION_RUN)
    return junctions.forward(run, found, stop - JUNCTION_WINDOW, stop)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    run = raw.read(folder / "p1db.raw")
    time = run.scale
    if time[-1] < step_end(len(POWERS) - 1) * (1 - 1e-9):
        raise raw.RawError("p1db transient stopped before its last step")

    # Measure each step over its last periods
    inputs, gains, means, drifts = [], [], [], []
    for index, power in enumerate(POWERS):
        stop = step_end(index)
        start = stop - PERIODS / FREQUENCY
        source = rf.tone(time, run["v(tone)"], FREQUENCY, start, stop)
        output = rf.tone(time, run["v(ant)"], FREQUENCY, start, stop)
        available = rf.available_dbm(abs(source))
        inputs.append(available)
        gains.append(rf.dbm_from_peak(abs(output)) - available)
        means.append({name: rf.mean(time, run[vector], start, stop) for name, vector in NODES.items()})
        log(f"{available:6.2f} dBm in, gain {gains[-1]:7.3f} dB")

        # Compare with a window 200 ns earlier to show what is still moving
        if index > 0:
            earlier = {name: rf.mean(time, run[vector], start - DRIFT_LEAD, stop - DRIFT_LEAD)
                       for name, vector in NODES.items()}
            slopes = {name: 1e-3 * abs(means[-1][name] - earlier[name]) / DRIFT_LEAD
                      for name in NODES}
            node, slope = rf.worst(slopes)
            drifts.append(slope)
            log(f"{node} still moves {slope:.1f} mV/us at the step's end")

    # Interpolate the 1 dB point
    point = rf.compression_point(inputs, gains)
    if point is None:
        point = inputs[-1]
        log("no 1 dB compression up to the last step; its power is printed as a bound")
    print(f"tx_ip1db_0g9_dbm = {point:.3f}")

    # Report the drop and the DC shifts at 20 dBm
    at20 = POWERS.index(20)
    print(f"gain_drop_20dbm_db = {gains[0] - gains[at20]:.4f}")
    for name in ("h", "bus", "shunt_bus", "fh"):
        print(f"{name}_shift_20dbm_mv = {1e3 * (means[at20][name] - means[0][name]):.3f}")
    shifts = {gate: 1e3 * abs(means[at20][gate] - means[0][gate]) for gate in GATES}
    for gate in GATES:
        print(f"{gate}_shift_20dbm_mv = {1e3 * (means[at20][gate] - means[0][gate]):.3f}")
    gate, shift = rf.worst(shifts)
    print(f"gate_shift_max_20dbm_mv = {shift:.3f}")
    log(f"largest gate shift on {gate}")
    print(f"drift_20dbm_mv_us = {drifts[at20 - 1]:.2f}")

    # Report the top gate's mean and the current its resistor carries into it
    stop = step_end(at20)
    start = stop - PERIODS / FREQUENCY
    print(f"top_gate_mean_20dbm_mv = {1e3 * rf.mean(time, run[TOP_GATE], start, stop):.3f}")
    print(f"top_gate_current_20dbm_ua = "
          f"{1e6 * rf.mean(time, run[TOP_GATE_CURRENT], start, stop):.4f}")

    # Check every junction at 20 dBm
    try:
        rows = junction_check(folder, stop)
    except (raw.RawError, netlist.NetlistError, KeyError) as error:
        log(f"junction_forward_max_v not measured: {error}")
        return
    log(f"{len(rows)} junctions checked over the 20 dBm step's last "
        f"{JUNCTION_WINDOW * 1e9:.0f} ns")
    junctions.report(rows, log, JUNCTION_FORWARD_MAX)


if __name__ == "__main__":
    main()
