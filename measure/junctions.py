"""Forward bias of every junction in a transient."""

import numpy as np

from measure import netlist, raw

# Junctions of each kit device as (label, anode terminal, cathode terminal), by the order of
# the instance's nodes. An nfet's p-well body is the anode of its source and drain junctions,
# a pfet's n-well body their cathode; a well diode lists its anode first.
NFET = (("body-source", 3, 2), ("body-drain", 3, 0))
PFET = (("source-body", 2, 3), ("drain-body", 0, 3))
DIODE = (("anode-cathode", 0, 1),)
RULES = {
    "sky130_fd_pr__nfet_": NFET,
    "sky130_fd_pr__pfet_": PFET,
    "sky130_fd_pr__model__parasitic__diode_pw2dn": (("pwell-deepnwell", 0, 1),),
    "sky130_fd_pr__model__parasitic__diode_ps2dn": (("substrate-deepnwell", 0, 1),),
    "sky130_fd_pr__diode_": DIODE,
}

# Kit devices with no junction of their own: poly resistors on oxide, MIMs, spirals
JUNCTIONLESS = ("sky130_fd_pr__res_", "sky130_fd_pr__cap_mim_", "sky130_fd_pr__ind_")


def rule(model):
    """The junctions of a kit model, () for one with none, or None for a subcircuit."""
    for prefix, junctions in RULES.items():
        if model.startswith(prefix):
            return junctions
    if model.startswith(JUNCTIONLESS):
        return ()
    return None


def is_kit_device(model):
    return model.startswith("sky130_fd_pr__")


def junctions(devices):
    """Every junction of the devices as (device, label, anode node, cathode node)."""
    found = []
    for name, model, nodes in devices:
        junction_rule = rule(model)
        if junction_rule is None:
            raise netlist.NetlistError(f"{name}: no junction rule for {model}")
        for label, anode, cathode in junction_rule:
            if max(anode, cathode) >= len(nodes):
                raise netlist.NetlistError(f"{name}: {model} with {len(nodes)} nodes")
            found.append((name, label, nodes[anode], nodes[cathode]))
    return found


def listed(paths, instance="xdut"):
    """Every junction inside the deck's top-level instance, from the netlists that ran."""
    devices = netlist.devices_under(paths, instance, is_kit_device)
    found = junctions(devices)
    if not found:
        raise netlist.NetlistError(f"no junctions under {instance}")
    return found


def voltage(run, node):
    """A node's waveform; ground is zero."""
    if node == "0":
        return np.zeros_like(run.scale)
    for key in (f"v({node})", node):
        if key in run.vectors:
            return run.vectors[key]
    raise raw.RawError(f"the raw file lacks node {node}")


def forward(run, found, start=None, stop=None):
    """Largest forward bias of each junction over the window, largest first.

    Returns (bias, device, label, anode, cathode) rows; a reversed junction gives a negative
    bias, which never counts as forward.
    """
    time = run.scale
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop

    # Allow the simulator's first and last points a thousandth of the window off its ends
    slack = 1e-3 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise raw.RawError(f"window {start:g} to {stop:g} s lies outside the run, "
                           f"{time[0]:g} to {time[-1]:g} s")
    window = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(window) < 2:
        raise raw.RawError("fewer than two points in the window")
    rows = []
    for device, label, anode, cathode in found:
        bias = voltage(run, anode)[window] - voltage(run, cathode)[window]
        rows.append((float(np.max(bias)), device, label, anode, cathode))
    if not rows:
        raise raw.RawError("no junctions to check")
    return sorted(rows, key=lambda row: row[0], reverse=True)


def describe(row):
    bias, device, label, anode, cathode = row
    return f"{device} {label} ({anode} to {cathode}) {bias:+.3f} V"


def report(rows, log, limit, name="junction_forward_max_v"):
    """Print the largest forward bias as the figure, then the worst three and every one past limit."""
    print(f"{name} = {rows[0][0]:.4f}")
    for rank, row in enumerate(rows[:3], 1):
        log(f"junction {rank}: {describe(row)}")
    for row in rows:
        if row[0] > limit:
            log(f"forward-biased past {limit} V: {describe(row)}")
