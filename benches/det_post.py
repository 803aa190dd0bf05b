"""Threshold and margin figures of the det bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from measure import junctions, netlist, raw, rf  # noqa: E402

# The specification's criterion: a 20 mV rise of the settled mean
RISE = 0.02

# The staircases of benches/det.sp: available power of each step at each tone, step length.
# Each tone starts at 20 dBm, the margin's level, and climbs to an ANT peak above the
# specification's 6 V, so that a threshold under 6 V is crossed at every corner.
MARGIN_DBM = 20
RUNS = {
    "0g9": {"frequency": 0.9e9, "file": "det_0g9.raw", "step": 1.2e-6,
            "levels": [20, 24, 27, 29, 30]},
    "1g8": {"frequency": 1.8e9, "file": "det_1g8.raw", "step": 1.2e-6,
            "levels": [20, 24, 26, 27, 28]},
}

# Junction check: the deck's last transient holds the 1.8 GHz tone at 20 dBm for
# JUNCTION_END and saves every node over its last JUNCTION_WINDOW
JUNCTION_RUN = "det_junctions.raw"
JUNCTION_END = 1.2e-6
JUNCTION_WINDOW = 300e-9
JUNCTION_FORWARD_MAX = 0.5

# Top RX series gate and the current through its gate resistor into it
TOP_GATE = "f1"
TOP_GATE_CURRENT = "i(@r.xdut.xcore.xrxseries.xrg1.rbody[i])"

# Settled means: three 0.25 us windows (whole periods of both tones) end each step. A node
# whose last two windows agree within FLAT has settled; one still moving is extrapolated as
# a geometric series to its final value, if its steps shrink by a ratio under CONVERGING and
# the extrapolation adds no more than REACH. Any other node has not settled, and a step
# within NEAR of the rise below an unsettled crossing may hold it.
WINDOW = 0.25e-6
FLAT = 0.5e-3
CONVERGING = 0.95
REACH = 15e-3
NEAR = 5e-3

NODES = {
    "h": "v(xdut.xcore.hold)",
    "bus": "v(xdut.grx_series)",
    "f1": "v(xdut.xcore.f1)",
    "f2": "v(xdut.xcore.f2)",
    "f3": "v(xdut.xcore.f3)",
    "f4": "v(xdut.xcore.f4)",
    "f5": "v(xdut.xcore.f5)",
}
ANT = "v(ant)"
ENVELOPE = "v(envelope)"

# String drop runs: current forced into the spare string's top
STRING = {"2ua": ("det_string_2ua.raw", 2e-6), "5ma": ("det_string_5ma.raw", 5e-3)}
STRAY = 0.05

# The specification's highest threshold, as ANT peak: a staircase that never crossed must have
# passed it, or it bounds nothing that the threshold row can judge
SPEC_THRESHOLD_MAX = 6.0

# Kinds of bound a threshold can be
ABOVE = "above"
BELOW = "below"


class MeasureError(RuntimeError):
    """A figure that the simulation does not support."""


def log(message):
    print(f"det post: {message}", file=sys.stderr, flush=True)


def resampling_gain(time, frequency, start, stop):
    """Gain of rf.tone for a unit sine on the simulator's own steps.

    rf.tone resamples linearly, which loses about 1% of a 1.8 GHz tone at 30 ps steps.
    """
    window = (time >= start - 1 / frequency) & (time <= stop + 1 / frequency)
    steps = time[window]
    return abs(rf.tone(steps, np.sin(2 * np.pi * frequency * steps), frequency, start, stop))


def settled_value(windows):
    """Final value of a node from the means of three consecutive windows, or None."""
    first, second, last = windows
    step, before = last - second, second - first
    if abs(step) <= FLAT:
        return last
    ratio = step / before if before else 0.0
    if not 0 < ratio < CONVERGING:
        return None
    final = last + step * ratio / (1 - ratio)
    return final if abs(final - last) <= REACH else None


def measure_steps(run, frequency, levels, step):
    """ANT peak and settled rise of every node over its quiescent level, per step."""
    time = run.scale
    if step < 3 * WINDOW:
        raise MeasureError("steps shorter than three windows")

    # Keep the steps the transient completed
    count = min(len(levels), int(time[-1] / step * (1 + 1e-9)))
    if count < len(levels):
        log(f"transient at {frequency / 1e9:g} GHz stopped at {time[-1] * 1e6:.3f} us, "
            f"in the {levels[count]} dBm step")

    # Take the quiescent level from the operating point
    quiescent = {name: float(run[vector][0]) for name, vector in NODES.items()}
    steps = []
    for index, dbm in enumerate(levels[:count]):
        end = (index + 1) * step
        start = end - WINDOW

        # Check that the staircase matches the schedule
        envelope = rf.mean(time, run[ENVELOPE], start, end)
        if abs(envelope / rf.peak_from_available(dbm) - 1) > 1e-3:
            raise MeasureError(f"step {index} holds {envelope:.4f} V, not {dbm} dBm")

        peak = abs(rf.tone(time, run[ANT], frequency, start, end)) / resampling_gain(
            time, frequency, start, end)
        rises, settled = {}, {}
        for name, vector in NODES.items():
            windows = [rf.mean(time, run[vector], end - back * WINDOW, end - (back - 1) * WINDOW)
                       for back in (3, 2, 1)]
            final = settled_value(windows)
            settled[name] = final is not None
            rises[name] = (windows[-1] if final is None else final) - quiescent[name]
        steps.append({"dbm": dbm, "peak": peak, "rises": rises, "settled": settled})
    return steps


def threshold(steps, complete=True):
    """ANT peak where the first node's settled rise reaches RISE.

    Returns (value, bound): bound is None for a crossing inside the staircase, ABOVE when no
    step of a complete staircase reached the rise (value is then the highest step's ANT
    peak), and BELOW when a node crossed at or next to the lowest step (value is then that
    step's ANT peak or a lower crossing of another node, which the threshold cannot exceed).
    Interpolates linearly in ANT peak between the bracketing steps; the rise grows faster than
    linearly, so the chord crosses first and errs low. A node whose bracketing steps have not settled crosses somewhere
    between the step below (two below, if that one came within NEAR) and its upper step; when
    that range starts below the lowest crossing, its start is returned instead.
    """
    crossings, ranges, ceilings = {}, {}, {}
    for name in NODES:
        for index, step in enumerate(steps):
            rise = step["rises"][name]
            if rise < RISE:
                continue
            if index == 0:
                log(f"{name} rose {rise * 1e3:.1f} mV at the lowest step, {step['dbm']} dBm")
                ceilings[name] = step["peak"]
                break
            below = steps[index - 1]
            if below["settled"][name] and step["settled"][name]:
                low = below["rises"][name]
                share = (RISE - low) / (rise - low)
                crossings[name] = below["peak"] + share * (step["peak"] - below["peak"])
                break

            # Widen the range by a step when the step below came near the rise
            if below["rises"][name] + NEAR >= RISE:
                if index == 1:
                    log(f"{name} has not settled near 20 mV at the lowest step")
                    ceilings[name] = step["peak"]
                    break
                below = steps[index - 2]
            ranges[name] = below["peak"]
            break
    if ceilings:
        name, value = rf.worst({**crossings, **ceilings}, highest=False)
        log(f"the threshold lies at or below {value:.3f} V ({name})")
        return value, BELOW
    if not crossings and not ranges:
        if not complete:
            raise MeasureError("no 20 mV rise before the transient stopped")
        return steps[-1]["peak"], ABOVE
    lowest = rf.worst({**crossings, **ranges}, highest=False)
    if lowest[0] in ranges:
        name, value = lowest
        log(f"{name} had not settled: its 20 mV rise lies above {value:.3f} V, "
            "and that low end is taken")
    else:
        name, value = lowest
        log(f"{name} is the first node to rise 20 mV, at {value:.3f} V")
    return value, None


def ceiling(steps):
    """ANT peak that the threshold cannot exceed, or None if no node rose 20 mV.

    threshold() takes the low end of an unsettled node's range, which bounds the margin; the
    specification's highest threshold needs the other end. A node crosses at or below the
    first step where it stands 20 mV up: at the interpolated crossing when both bracketing
    steps settled, else at that step's ANT peak.
    """
    found = {}
    for name in NODES:
        for index, step in enumerate(steps):
            rise = step["rises"][name]
            if rise < RISE:
                continue
            below = steps[index - 1] if index else None
            if below and below["settled"][name] and step["settled"][name]:
                low = below["rises"][name]
                share = (RISE - low) / (rise - low)
                found[name] = below["peak"] + share * (step["peak"] - below["peak"])
            else:
                found[name] = step["peak"]
            break
    return rf.worst(found, highest=False)[1] if found else None


def lower_threshold(thresholds):
    """The lower threshold of several frequencies, each a (value, bound) pair.

    ABOVE means "above value" and BELOW "at most value". The lowest value is taken; the result
    is ABOVE only when that value is one, and BELOW whenever any frequency's is, since the
    lower threshold then lies at or below the lowest value.
    """
    values = {key: value for key, (value, _) in thresholds.items()}
    key, value = rf.worst(values, highest=False)
    if any(bound == BELOW for _, bound in thresholds.values()):
        return key, value, BELOW
    return key, value, thresholds[key][1]


def string_drop(path, current):
    """Drop from the spare string's top to its hold node at a forced current."""
    run = raw.read(path)
    top = float(run["v(string)"][0])
    hold = float(run["v(sdh)"][0])
    if abs(float(run["i(vstring)"][0]) / current - 1) > 1e-6:
        raise MeasureError(f"{path.name}: the forced current is not {current:g} A")

    # Check that the taps and the well bias take almost none of it
    stray = sum(abs(float(run[f"v(stap{index})"][0])) for index in range(1, 11)) / 1e9
    stray += abs(float(run["v(sbias)"][0])) / 1e9
    if stray > STRAY * current:
        raise MeasureError(f"{path.name}: {stray:g} A leaves the string before its hold node")
    return top - hold


def top_gate(run, frequency, levels, step):
    """The top gate's mean and its resistor's mean current into it at the margin's step."""
    end = (levels.index(MARGIN_DBM) + 1) * step
    vector = NODES[TOP_GATE]
    return (rf.mean(run.scale, run[vector], end - WINDOW, end),
            rf.mean(run.scale, run[TOP_GATE_CURRENT], end - WINDOW, end))


def junction_check(folder):
    """Every junction's largest forward bias over the window, largest first."""
    found = junctions.listed(netlist.simulated_netlists(folder / "run.sp"))
    run = raw.read(folder / JUNCTION_RUN)
    return junctions.forward(run, found, JUNCTION_END - JUNCTION_WINDOW, JUNCTION_END)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # Measure each frequency's staircase
        thresholds, ceilings, peaks, gates = {}, {}, {}, {}
        for key, setting in RUNS.items():
            levels = setting["levels"]
            run = raw.read(folder / setting["file"])
            steps = measure_steps(run, setting["frequency"], levels, setting["step"])
            if len(steps) <= levels.index(MARGIN_DBM):
                raise MeasureError(f"the {key} transient stopped before the "
                                   f"{MARGIN_DBM} dBm step ended")
            for step in steps:
                rise = max(step["rises"].values())
                log(f"{key}: {step['dbm']:4g} dBm, ANT peak {step['peak']:.3f} V, "
                    f"largest rise {rise * 1e3:7.2f} mV")
            thresholds[key] = threshold(steps, len(steps) == len(levels))
            ceilings[key] = ceiling(steps)
            peaks[key] = steps[levels.index(MARGIN_DBM)]["peak"]
            gates[key] = top_gate(run, setting["frequency"], levels, setting["step"])

        # Measure the string at both currents
        drops = {key: string_drop(folder / name, current)
                 for key, (name, current) in STRING.items()}
    except (raw.RawError, MeasureError, KeyError, ValueError) as error:
        log(f"failed: {error}")
        sys.exit(1)

    # Take the lower threshold and the higher 20 dBm peak
    for key, (value, bound) in thresholds.items():
        if bound == ABOVE:
            log(f"{key}: no 20 mV rise up to {RUNS[key]['levels'][-1]:g} dBm, "
                f"ANT peak {value:.3f} V")
        elif bound == BELOW:
            log(f"{key}: 20 mV rise at or next to the lowest step, ANT peak {value:.3f} V")
        else:
            print(f"threshold_{key}_v = {value:.4f}")
    key, value, bound = lower_threshold(thresholds)
    if bound == ABOVE:
        log(f"threshold_v is a bound: the threshold lies above {value:.3f} V at {key}")
    elif bound == BELOW:
        log(f"threshold_v is a bound: the threshold lies at or below {value:.3f} V")
    # Print the threshold's upper end for the specification's highest threshold
    tops = {key: top for key, top in ceilings.items() if top is not None}
    if tops:
        top_key, top = rf.worst(tops, highest=False)
        if top > value + 1e-9:
            log(f"the threshold lies between {value:.3f} and {top:.3f} V ({top_key}); "
                "threshold_v takes the upper end, the margin the lower")
        print(f"threshold_v = {top:.4f}")
    elif bound == ABOVE and value < SPEC_THRESHOLD_MAX:
        log(f"threshold_v not measured: the staircase stopped at {value:.3f} V of ANT peak, "
            f"under {SPEC_THRESHOLD_MAX} V, without a 20 mV rise")
    else:
        print(f"threshold_v = {value:.4f}")
    for name, peak in peaks.items():
        print(f"ant_peak_20dbm_{name}_v = {peak:.4f}")
    name, peak = rf.worst(peaks)

    # A threshold below the staircase gives a margin that can only be lower
    if bound == BELOW and value >= peak:
        log("failed: a threshold below the staircase lies above the 20 dBm peak")
        sys.exit(1)
    print(f"margin_v = {value - peak:.4f}")
    log(f"margin taken against the {name} peak at 20 dBm")
    for key, drop in drops.items():
        print(f"string_drop_{key}_v = {drop:.4f}")

    # Report the top gate's mean and the current its resistor carries into it at 20 dBm
    for key, (mean, current) in gates.items():
        print(f"top_gate_mean_20dbm_{key}_mv = {1e3 * mean:.3f}")
        print(f"top_gate_current_20dbm_{key}_ua = {1e6 * current:.4f}")

    # Check every junction at 20 dBm, 1.8 GHz
    try:
        rows = junction_check(folder)
    except (raw.RawError, netlist.NetlistError, KeyError) as error:
        log(f"junction_forward_max_v not measured: {error}")
        return
    log(f"{len(rows)} junctions checked over the last {JUNCTION_WINDOW * 1e9:.0f} ns "
        f"of a 1.8 GHz tone held at 20 dBm")
    junctions.report(rows, log, JUNCTION_FORWARD_MAX)


if __name__ == "__main__":
    main()
