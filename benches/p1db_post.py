"""Compression figures of the p1db bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw, rf  # noqa: E402

FREQUENCY = 0.9e9
FIRST = 100e-9
STEP = 1.2e-6
POWERS = [0, 20, 22, 24]
PERIODS = 20
GATES = ["f1", "f2", "f3", "f4", "f5"]

# Nodes whose DC shift is printed: H, both select buses, every RX gate
NODES = {
    "h": "v(xdut.xdetector.h)",
    "bus": "v(xdut.grx_series)",
    "shunt_bus": "v(xdut.gtx_shunt)",
    "fh": "v(xdut.fh)",
}
NODES.update({gate: f"v(xdut.{gate})" for gate in GATES})

# Earlier window for the drift at a step's end
DRIFT_LEAD = 200e-9


def step_end(index):
    return FIRST + index * STEP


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
        print(f"p1db post: {available:6.2f} dBm in, gain {gains[-1]:7.3f} dB", file=sys.stderr)

        # Compare with a window 200 ns earlier to show what is still moving
        if index > 0:
            earlier = {name: rf.mean(time, run[vector], start - DRIFT_LEAD, stop - DRIFT_LEAD)
                       for name, vector in NODES.items()}
            slopes = {name: 1e-3 * abs(means[-1][name] - earlier[name]) / DRIFT_LEAD
                      for name in NODES}
            node, slope = rf.worst(slopes)
            drifts.append(slope)
            print(f"p1db post: {node} still moves {slope:.1f} mV/us at the step's end",
                  file=sys.stderr)

    # Interpolate the 1 dB point
    point = rf.compression_point(inputs, gains)
    if point is None:
        point = inputs[-1]
        print("p1db post: no 1 dB compression up to the last step; its power is printed as a bound",
              file=sys.stderr)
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
    print(f"p1db post: largest gate shift on {gate}", file=sys.stderr)
    print(f"drift_20dbm_mv_us = {drifts[at20 - 1]:.2f}")


if __name__ == "__main__":
    main()
