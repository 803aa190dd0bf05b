#!/usr/bin/env python3
# Zap sizing bound of the RX arm

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import DETECTOR_C_ESTIMATE, FEED_FORWARD, PAD_C, rx_on_chain_c  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER_NAMES = ["tt", "ss_hot", "ss_cold", "ff_hot"]
TABLE_KEYS = ["output", "terminal_on_ff_per_um", "terminal_off_ff_per_um", "off", "junction", "wells",
              "unit", "res_high_po", "cap_mim_m3_1"]

# Kit models
NFET = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
# A cap_mim_m3_2 stacked on it, same card and area capacitance
STACKED_MIM = "sky130_fd_pr__cap_mim_m3_2"
PFET = "sky130_fd_pr__pfet_01v8"

# Zap
ZAP_CURRENT = 1.2
ZAP_EDGE = 10e-9
ZAP_PULSE = 100e-9
# R_G drains each feed from mid-edge to the plateau's end
SAG_TIME = ZAP_EDGE / 2 + ZAP_PULSE
ANT_MAX_V = 6.0
VGS_CAP = 3.3
PAIR_MAX_V = 3.6
WIRE_DEFAULT = 0.5
ANT_SEARCH_V = 40.0
ANT_STEP_V = 0.5
BISECTIONS = 32
TOP_PASSES = 50
SETTLED_V = 1e-9

# Node 1 carries the top p-well: about 3.9 V at ff_hot (architecture, Wells in a zap)
NODE1_LIMIT_V = 3.9

# Feed time constants
EDGE_TAU_MAX = 7e-9
FLOAT_MIN = 5.0

# Antenna match
Z0 = 50.0
F_LOW = 0.9e9
F_HIGH = 1.8e9
BAND_POINTS = 10
RL_MIN_DB = 10.0
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
INDUCTOR_PREFIX = "sky130_fd_pr__ind_"
# The met3 plate of a MIM has about 0.6% of its value to substrate
PLATE_FRACTION = 0.006

# Feasibility run of an idealised arm (no wire, ideal C_k, bus at 0 V), ANT peak in volts
FEASIBILITY_RUN = {"tt": 4.98, "ss_cold": 5.17, "ff_hot": 5.87}

# esd and sp benches on the schematic of ip/ (signoff sim, 2026-12-21)
# ANT peak in volts; least return loss over 0.9 to 1.8 GHz in RX and TX mode, in dB
ESD_RUN = {"tt": 5.94, "ss_hot": 6.57, "ss_cold": 5.77, "ff_hot": 7.15}
SP_RUN = {"tt": (7.53, 5.95), "ss_hot": (8.05, 6.18), "ss_cold": (7.94, 6.21), "ff_hot": (7.06, 5.66)}

SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15)]


class BoundError(RuntimeError):
    """Tables or netlists missing, garbled or without a device the bound needs."""


def log(message, stream=None):
    print(f"bound: {message}", file=stream or sys.stdout, flush=True)


# Kit tables

def load_tables(folder):
    """Read tables/kit_<corner>.json for every corner."""
    tables = {}
    for corner in CORNER_NAMES:
        path = Path(folder) / f"kit_{corner}.json"
        if not path.is_file():
            raise BoundError(f"{path}: missing (make tables, then copy build/tables/*.json to tables/)")
        try:
            table = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise BoundError(f"{path}: not JSON ({error})") from None
        if not isinstance(table, dict):
            raise BoundError(f"{path}: not a table")
        for key in TABLE_KEYS:
            if key not in table:
                raise BoundError(f"{path}: no '{key}'")
        check_output(table["output"], path)
        tables[corner] = table
    return tables


def check_output(output, where):
    """Output curves must be a full V_GS by V_DS grid of finite currents."""
    try:
        vgs = np.asarray(output["vgs_v"], dtype=float)
        vds = np.asarray(output["vds_v"], dtype=float)
        grid = np.asarray(output["id_ma_per_um"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise BoundError(f"{where}: garbled output curves ({error})") from None
    if grid.shape != (vgs.size, vds.size) or vgs.size < 2 or vds.size < 2:
        raise BoundError(f"{where}: output grid is {grid.shape}, axes {vgs.size} x {vds.size}")
    if not np.all(np.isfinite(grid)) or np.any(np.diff(vgs) <= 0) or np.any(np.diff(vds) <= 0):
        raise BoundError(f"{where}: output curves not finite or axes not rising")


# Output curves as arrays, by the id of each table's output entry
CURVES = {}


def output_curves(table):
    """V_GS axis, V_DS axis and I_D/W grid (A/um); converted once a table, as the walks read them often."""
    output = table["output"]
    cached = CURVES.get(id(output))
    if cached is None or cached[0] is not output:
        cached = (output, (np.asarray(output["vgs_v"], dtype=float), np.asarray(output["vds_v"], dtype=float),
                           np.asarray(output["id_ma_per_um"], dtype=float) * 1e-3))
        CURVES[id(output)] = cached
    return cached[1]


def curve_at(table, vgs):
    """I_D/W (A/um) against V_DS at one V_GS, linear between the tabulated gate voltages."""
    gates, drains, grid = output_curves(table)
    if vgs < gates[0] - 1e-9 or vgs > gates[-1] + 1e-9:
        raise BoundError(f"V_GS {vgs:.3f} V outside the output curves ({gates[0]:g} to {gates[-1]:g} V); "
                         "extend the sweep in tools/kit_tables.py")
    upper = min(max(int(np.searchsorted(gates, vgs)), 1), gates.size - 1)
    share = (vgs - gates[upper - 1]) / (gates[upper] - gates[upper - 1])
    return drains, grid[upper - 1] + share * (grid[upper] - grid[upper - 1])


def drain_current(table, vgs, vds):
    """I_D/W (A/um) at V_GS and V_DS."""
    drains, current = curve_at(table, vgs)
    if vds < drains[0] - 1e-9 or vds > drains[-1] + 1e-9:
        raise BoundError(f"V_DS {vds:.3f} V outside the output curves ({drains[0]:g} to {drains[-1]:g} V)")
    return float(np.interp(vds, drains, current))


def drop(table, vgs, current_per_um):
    """V_DS at which a device at V_GS carries current_per_um (A/um); inf if it cannot."""
    gates = output_curves(table)[0]
    if vgs < gates[0]:
        return math.inf
    drains, current = curve_at(table, vgs)
    above = np.nonzero(current >= current_per_um)[0]
    if above.size == 0:
        return math.inf
    k = int(above[0])
    if k == 0:
        return float(drains[0])
    share = (current_per_um - current[k - 1]) / (current[k] - current[k - 1])
    return float(drains[k - 1] + share * (drains[k] - drains[k - 1]))


def saturated_vgs(table, current_per_um, drain_over_gate):
    """V_GS of the top device for current_per_um with V_DS = V_GS + drain_over_gate; inf if above VGS_CAP."""
    gates, drains, _ = output_curves(table)
    low = max(gates[0], drains[0] - drain_over_gate)
    high = min(VGS_CAP, gates[-1], drains[-1] - drain_over_gate)
    if high <= low:
        raise BoundError(f"no V_GS with V_DS = V_GS + {drain_over_gate:.2f} V inside the output curves")

    # Compare the saturated current with the target
    def excess(vgs):
        return drain_current(table, vgs, vgs + drain_over_gate) - current_per_um

    if excess(low) > 0:
        raise BoundError(f"the top device carries {current_per_um * 1e3:.3f} mA/um already at V_GS {low:.2f} V, "
                         "the lowest in the output curves; extend the sweep in tools/kit_tables.py")
    if excess(high) < 0:
        if high < min(VGS_CAP, gates[-1]) - 1e-9:
            raise BoundError(f"the top device needs V_DS above {drains[-1]:g} V, beyond the output curves")
        return math.inf
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def gate_capacitance(table, width, state):
    """Gate capacitance of a device of width um, 'on' or 'off', from the table."""
    key = "terminal_on_ff_per_um" if state == "on" else "terminal_off_ff_per_um"
    return table[key]["gg"] * 1e-15 * width


def worst(values, pick=max):
    """Return (corner, value) of the worst corner; pick is max or min."""
    if not values:
        raise BoundError("no corners to pick from")
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


# Arm description

@dataclass
class Feed:
    """res_high_po R_k in series with cap_mim_m3_1 C_k from ANT to the gate; R_G to a bus at 0 V."""
    r_k: float
    c_k: float
    r_g: float

    @property
    def ratio(self):
        return self.r_g / (self.r_g + self.r_k)


@dataclass
class Device:
    name: str
    width: float
    feed: Feed = None


@dataclass
class Arm:
    """RX arm: series stack ANT to RX (top first), shunt stack RX to VSS (RX end first).

    series_wires[0] lies between ANT and the top drain, series_wires[k] between devices k-1 and k,
    series_wires[-1] between the bottom source and RX; shunt_wires likewise from RX to VSS.
    mims are (value, role) with the role of the met3 plate's node, for the plates' capacitance.
    """
    name: str
    series: list
    shunt: list
    series_wires: list
    shunt_wires: list
    feed_forward: list = None
    mims: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    loads: list = field(default_factory=list)

    @property
    def wire(self):
        return sum(self.series_wires) + sum(self.shunt_wires)


@dataclass
class TxArm:
    """Off or on TX arm at ANT: series widths ANT to TX, shunt widths TX to VSS, feed-forward MIMs."""
    series: list
    series_feed_forward: list
    shunt: list
    shunt_feed_forward: list
    mims: list = field(default_factory=list)
    loads: list = field(default_factory=list)


def spread_wires(series_count, shunt_count, total=WIRE_DEFAULT):
    """Equal wire segments at every joint of the zap path, total ohms in all."""
    segment = total / (series_count + shunt_count + 2)
    return [segment] * (series_count + 1), [segment] * (shunt_count + 1)


def hand_arm(name, series, shunt, feeds=None, shunt_feeds=None, feed_forward=None, notes=()):
    """Arm from widths (um) and feeds; feeds None gives ideal gates."""
    series_wires, shunt_wires = spread_wires(len(series), len(shunt))
    feeds = feeds or [None] * len(series)
    shunt_feeds = shunt_feeds or [None] * len(shunt)
    devices = [Device(f"m{k + 1}", w, f) for k, (w, f) in enumerate(zip(series, feeds))]
    shunts = [Device(f"sh{k + 1}", w, f) for k, (w, f) in enumerate(zip(shunt, shunt_feeds))]
    mims = [(f.c_k, ("series_gate", k)) for k, f in enumerate(feeds) if f]
    mims += [(f.c_k, ("shunt_gate", k)) for k, f in enumerate(shunt_feeds) if f]
    if feed_forward:
        mims += [(c, ("series_node", k)) for k, c in enumerate(feed_forward) if c > 0]
    return Arm(name, devices, shunts, series_wires, shunt_wires, feed_forward, mims, list(notes))


# Zap bound

def held(feed, time=SAG_TIME):
    """Share of a fed gate left time into the plateau: s = 1 / (1 + t / ((R_G + R_k) C_k)).

    R_G drains Q_R = V_G t / R_G from C_k. The zap current holds V_G (ANT rises instead), so the
    gate falls by r Q_R / C_k = V_G t / ((R_G + R_k) C_k).
    """
    return 1 / (1 + time / ((feed.r_g + feed.r_k) * feed.c_k))


def fed_gate(ant, feed, c_gate, vgs, time=SAG_TIME):
    """Gate of a fed device: V_G = r (ANT - (Q_g + Q_R) / C_k), r = R_G / (R_G + R_k).

    C_k holds the gate's charge Q_g = C_g V_GS, taken against the source since the channel rides
    there, and the charge Q_R that R_G drains, so V_G = s r (ANT - C_g V_GS / C_k).
    No feed means an ideal gate at ANT.
    """
    if feed is None:
        return ant
    return held(feed, time) * feed.ratio * (ant - c_gate * vgs / feed.c_k)


def fed_vgs(ant, feed, c_gate, source, time=SAG_TIME):
    """V_GS of a fed device over a known source, V_G = source + V_GS in fed_gate:
    V_GS = (s r ANT - source) / (1 + s r C_g / C_k)."""
    share = held(feed, time) * feed.ratio
    return (share * ant - source) / (1 + share * c_gate / feed.c_k)


@dataclass
class Operating:
    device: Device
    role: str
    vgs: float
    vgs_feed: float
    vds: float
    gate: float


def lower_device(table, device, role, ant, source, current, time=SAG_TIME):
    """Operating point of a device below the top: V_GS from its feed, capped at VGS_CAP."""
    if device.feed is None:
        vgs_feed = math.nan
        vgs = VGS_CAP
    else:
        vgs_feed = fed_vgs(ant, device.feed, gate_capacitance(table, device.width, "on"), source, time)
        vgs = min(vgs_feed, VGS_CAP)
    vds = drop(table, vgs, current / device.width)
    return Operating(device, role, vgs, vgs_feed, vds, source + vgs)


@dataclass
class Walk:
    points: list
    node1: float
    rx: float
    lag: float
    ant: float


def arm_at(table, arm, ant, current=ZAP_CURRENT, time=SAG_TIME):
    """Walk the zap path up from VSS at an assumed ANT; return the operating points and ANT again.

    Each node is the one below plus a device's V_DS and a wire's I R. The top device runs
    saturated, V_DS = V_GS + (V_D - V_G), with its gate ANT - lag from its feed, so
    ANT = node1 + V_GS,top + lag. Every gate is taken time into the plateau.
    """
    # Walk the shunt devices up from VSS
    shunt = []
    level = current * arm.shunt_wires[-1]
    for j in reversed(range(len(arm.shunt))):
        point = lower_device(table, arm.shunt[j], "shunt", ant, level, current, time)
        shunt.insert(0, point)
        level += point.vds + current * arm.shunt_wires[j]
    rx = level

    # Walk the series devices below the top
    series = []
    level += current * arm.series_wires[-1]
    for k in reversed(range(1, len(arm.series))):
        point = lower_device(table, arm.series[k], "series", ant, level, current, time)
        series.insert(0, point)
        level += point.vds + current * arm.series_wires[k]
    node1 = level

    if not math.isfinite(node1):
        return Walk([], node1, rx, math.inf, math.inf)

    # Saturate the top device under its lagging gate
    # Its gate charge follows V_GS, which the lag sets in turn; each pass shrinks the change
    top = arm.series[0]
    c_gate = gate_capacitance(table, top.width, "on")
    vgs = 0.0
    for _ in range(TOP_PASSES):
        lag = ant - fed_gate(ant, top.feed, c_gate, vgs, time)
        drain_over_gate = lag - current * arm.series_wires[0]
        previous, vgs = vgs, saturated_vgs(table, current / top.width, drain_over_gate)
        if not math.isfinite(vgs) or abs(vgs - previous) < SETTLED_V:
            break
    else:
        raise BoundError(f"the top device's V_GS still moves after {TOP_PASSES} passes at ANT {ant:.3f} V")
    gate = ant - lag
    point = Operating(top, "top", vgs, gate - node1, vgs + drain_over_gate, gate)
    return Walk([point] + series + shunt, node1, rx, lag, node1 + vgs + lag)


def bound(table, arm, current=ZAP_CURRENT, time=SAG_TIME):
    """ANT time into the plateau: the ANT at which the drops, the wires and the top gate's lag add up.

    Solves ANT = node1(ANT) + V_GS,top(ANT) + lag(ANT) at its first crossing from below; the
    right side less ANT falls as ANT rises, since more ANT drives the lower gates harder and the
    lag grows by less than ANT. Returns ANT = inf if the path cannot carry the current at any
    ANT up to ANT_SEARCH_V. The default time is the plateau's end, where the gates have sagged most.
    """
    def excess(ant):
        return arm_at(table, arm, ant, current, time).ant - ant

    # Step up to the first ANT that the path carries, then halve the step
    low = 0.0
    while excess(low + ANT_STEP_V) > 0:
        low += ANT_STEP_V
        if low >= ANT_SEARCH_V:
            return Walk([], math.inf, math.inf, math.inf, math.inf)
    high = low + ANT_STEP_V
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    walk = arm_at(table, arm, high, current, time)
    walk.ant = high
    return walk


# Feed time constants

@dataclass
class FeedFigures:
    ratio: float
    sag: float
    edge_tau: float
    floating: float


def feed_figures(table, device, on_in_tx):
    """Ratio and time constants of a device's feed.

    Gate sag 1 - s at the plateau's end (see held); edge (R_k || R_G) C_g,on against the zap's
    edge; floating w R_k C_g at 0.9 GHz with the gate in its TX state.
    """
    feed = device.feed
    c_on = gate_capacitance(table, device.width, "on")
    c_tx = c_on if on_in_tx else gate_capacitance(table, device.width, "off")
    parallel = feed.r_k * feed.r_g / (feed.r_k + feed.r_g)
    return FeedFigures(feed.ratio, 1 - held(feed), parallel * c_on, 2 * math.pi * F_LOW * feed.r_k * c_tx)


# Antenna capacitance

def ladder(across, inner):
    """Node fractions V[0..n] of an off stack driven at its top (1) with its bottom at RF ground (0).

    across[k] bridges nodes k and k+1; inner[k] loads node k+1 to VSS. Kirchhoff at inner node i:
    (across[i-1] + across[i] + inner[i-1]) V_i = across[i-1] V_(i-1) + across[i] V_(i+1).
    """
    count = len(across)
    if count == 1:
        return [1.0, 0.0]
    matrix = np.zeros((count - 1, count - 1))
    source = np.zeros(count - 1)
    for i in range(1, count):
        row = i - 1
        matrix[row, row] = across[i - 1] + across[i] + inner[i - 1]
        if i > 1:
            matrix[row, row - 1] = -across[i - 1]
        if i < count - 1:
            matrix[row, row + 1] = -across[i]
    source[0] = across[0]
    middle = np.linalg.solve(matrix, source).tolist()
    return [1.0] + middle + [0.0]


def off_stack(table, widths, feed_forward=None):
    """Input capacitance of an off stack and its node fractions.

    Each device bridges its nodes with C_ds W plus its feed-forward MIM; inner nodes carry the
    source of one device and the drain of the next to VSS, the top node its own drain.
    """
    off = table["off"]
    c_ds, c_d, c_s = (off[key][-1] * 1e-15 for key in ("c_ds_ff_per_um", "c_d_vss_ff_per_um", "c_s_vss_ff_per_um"))
    feed_forward = feed_forward or [0.0] * len(widths)
    across = [c_ds * w + c for w, c in zip(widths, feed_forward)]
    inner = [c_s * widths[k] + c_d * widths[k + 1] for k in range(len(widths) - 1)]
    fractions = ladder(across, inner)
    return c_d * widths[0] + across[0] * (1 - fractions[1]), fractions


# Stacks that are on in each mode, and the RF level of an on stack's nodes
ON_STACKS = {"rx": {"series": 1.0, "tx_shunt": 0.0}, "tx": {"tx_series": 1.0, "shunt": 0.0}}


def fractions_of(mode, stacks):
    """RF fraction of ANT at each plate role in a mode.

    stacks maps a stack's prefix to its node fractions when off (top node first). An on stack's
    nodes and gates follow its top (ANT) or its grounded end; an off device's gate floats at the
    midpoint of its drain and source.
    """
    roles = {("ant",): 1.0, ("vss",): 0.0, ("rx",): 1.0 if mode == "rx" else 0.0,
             ("tx",): 1.0 if mode == "tx" else 0.0}
    for prefix, fractions in stacks.items():
        count = len(fractions) - 1
        if prefix in ON_STACKS[mode]:
            level = ON_STACKS[mode][prefix]
            nodes = [level] * (count + 1)
        else:
            nodes = fractions
        roles.update({(f"{prefix}_node", k): nodes[k + 1] for k in range(count)})
        roles.update({(f"{prefix}_gate", k): (nodes[k] + nodes[k + 1]) / 2 for k in range(count)})
    return roles


def place(role):
    """Where a plate or drawn capacitor sits: at ANT, on a gate or feed, on a stack node, or away."""
    if role is None or role == ("vss",):
        return None
    if role == ("ant",):
        return "ant"
    return "gate" if role[0].endswith("_gate") else "node"


def plate(value, fraction):
    """Input capacitance of a MIM's met3 plate: 0.6% of the MIM, weighted by its node's fraction squared."""
    return PLATE_FRACTION * value * fraction ** 2


def antenna_capacitance(table, arm, tx):
    """Shunt capacitance at ANT in RX and TX mode, each as (total, [(label, farads)])."""
    series = [d.width for d in arm.series]
    shunts = [d.width for d in arm.shunt]
    rx_off, rx_fractions = off_stack(table, series, arm.feed_forward)
    shunt_off, shunt_fractions = off_stack(table, shunts)
    txs_off, txs_fractions = off_stack(table, tx.series, tx.series_feed_forward)
    txsh_off, txsh_fractions = off_stack(table, tx.shunt, tx.shunt_feed_forward)
    stacks = {"series": rx_fractions, "shunt": shunt_fractions, "tx_series": txs_fractions,
              "tx_shunt": txsh_fractions}
    mims = arm.mims + tx.mims
    loads = arm.loads + tx.loads
    modes = {}

    # Sum pads, stacks and plates in each mode
    for mode in ("rx", "tx"):
        roles = fractions_of(mode, stacks)
        if mode == "rx":
            items = [("ANT and RX pads", 2 * PAD_C), ("detector at ANT (estimate)", DETECTOR_C_ESTIMATE),
                     ("on RX series well chain", rx_on_chain_c(table, 1, sum(series))),
                     ("off RX shunt", shunt_off), ("off TX series", txs_off)]
        else:
            items = [("ANT and TX pads", 2 * PAD_C), ("detector at ANT (estimate)", DETECTOR_C_ESTIMATE),
                     ("on TX series well chain", rx_on_chain_c(table, 1, sum(tx.series))),
                     ("off TX shunt", txsh_off), ("off RX series", rx_off)]
        for kind, label in (("ant", "at ANT"), ("gate", "on gates and feeds"), ("node", "on stack nodes")):
            picked = [(value, role) for value, role in mims if place(role) == kind]
            if picked:
                items.append((f"MIM plates {label} ({len(picked)})",
                              sum(plate(value, roles.get(role, 0.0)) for value, role in picked)))
            picked = [(value, role) for value, role in loads if place(role) == kind]
            if picked:
                items.append((f"drawn C {label} ({len(picked)})",
                               sum(value * roles.get(role, 0.0) ** 2 for value, role in picked)))
        modes[mode] = (sum(value for _, value in items), items)
    return modes


# Return loss and the shunt spiral

def susceptance_limit(rl_db=RL_MIN_DB):
    """Largest |B| of a shunt element on a matched port: |Gamma| = b / sqrt(4 + b^2), b = B Z0."""
    gamma = 10 ** (-rl_db / 20)
    return 2 * gamma / math.sqrt(1 - gamma ** 2) / Z0


def return_loss_db(capacitance, frequency):
    """Return loss of a shunt capacitance on a matched port."""
    b = 2 * math.pi * frequency * capacitance * Z0
    return -20 * math.log10(b / math.sqrt(4 + b * b))


def shunt_return_loss_db(admittance):
    """Return loss of a shunt admittance Y across a matched line: Gamma = -y / (2 + y), y = Y Z0."""
    y = admittance * Z0
    return -20 * math.log10(abs(y) / abs(2 + y))


def spiral_window(capacitances, f_low=F_LOW, f_high=F_HIGH, rl_db=RL_MIN_DB):
    """L range of one shunt L at ANT that holds |w C - 1/(w L)| <= g at both band edges for every C.

    B(w) = w C - 1/(w L) rises with w, so B(w_low) >= -g gives L >= 1/(w_low (w_low C + g)) and
    B(w_high) <= g gives L <= 1/(w_high (w_high C - g)). Returns (L_min, L_max); empty if L_min > L_max.
    """
    g = susceptance_limit(rl_db)
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    lows = [1 / (w_low * (w_low * c + g)) for c in capacitances]
    highs = [1 / (w_high * (w_high * c - g)) if w_high * c > g else math.inf for c in capacitances]
    return max(lows), min(highs)


def window_condition(c_rx, c_tx, f_low=F_LOW, f_high=F_HIGH, rl_db=RL_MIN_DB):
    """Both sides of n^2 C_max - C_min <= (1 + n) g / w_low, n = f_high / f_low (4 C_RX - C_TX <= 3 g / w)."""
    n = f_high / f_low
    g = susceptance_limit(rl_db)
    return n * n * max(c_rx, c_tx) - min(c_rx, c_tx), (1 + n) * g / (2 * math.pi * f_low)


@dataclass
class Branch:
    """A shunt branch at ANT: elements (kind, net, net, value), kind r, l or c, with ANT as 'ant' and VSS as '0'."""
    spiral: str
    model: str
    inductance: float
    behind: list
    elements: list


def branch_admittance(elements, frequency):
    """Admittance into a branch from ANT, by nodal analysis with ANT at 1 V and VSS at 0 V.

    Each inner node i holds sum_j y_ij (V_i - V_j) = 0; the current from ANT is sum y (1 - V_other).
    """
    omega = 2 * math.pi * frequency
    inner = sorted({net for _, a, b, _ in elements for net in (a, b)} - {"ant", "0"})
    index = {net: k for k, net in enumerate(inner)}
    matrix = np.zeros((len(inner), len(inner)), dtype=complex)
    drive = np.zeros(len(inner), dtype=complex)
    admittances = []

    # Stamp each element
    for kind, a, b, value in elements:
        if value <= 0:
            raise BoundError(f"branch element {kind} {a} {b} of value {value:g}")
        y = {"r": 1 / value, "c": 1j * omega * value, "l": 1 / (1j * omega * value)}[kind]
        admittances.append((a, b, y))
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += y
                if there in index:
                    matrix[index[here], index[there]] -= y
                elif there == "ant":
                    drive[index[here]] += y
    voltages = np.linalg.solve(matrix, drive) if inner else drive

    # Sum the currents leaving ANT
    def level(net):
        return 1.0 if net == "ant" else (0.0 if net == "0" else voltages[index[net]])

    return complex(sum(y * (level(a) - level(b)) * (1 if a == "ant" else -1)
                       for a, b, y in admittances if "ant" in (a, b) and a != b))


# Netlists

def number(text):
    """Value of a SPICE number with an optional scale suffix (10f, 1.5k, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise BoundError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return value * scale
    return value


@dataclass
class Element:
    name: str
    nets: list
    model: str = None
    params: dict = field(default_factory=dict)
    value: float = None

    def get(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise BoundError(f"{self.name}: no {key}=")
            return default
        try:
            return number(self.params[key])
        except BoundError:
            raise BoundError(f"{self.name}: {key}={self.params[key]} is not a number") from None


@dataclass
class Cell:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def spice_lines(path):
    """Logical lines of a SPICE file: lower case, comments dropped, continuations joined."""
    lines = []
    for raw in path.read_text().lower().splitlines():
        text = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise BoundError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def read_cells(paths):
    """Every .subckt of the SPICE files with its instance and element lines."""
    cells = {}
    for path in paths:
        cell = None
        for line in spice_lines(path):
            tokens = line.split()
            head = tokens[0]
            if head == ".subckt":
                if len(tokens) < 2:
                    raise BoundError(f"{path}: .subckt without a name")
                cell = Cell(tokens[1], tokens[2:])
                cells[cell.name] = cell
            elif head == ".ends":
                cell = None
            elif head.startswith("."):
                continue
            elif cell is None:
                raise BoundError(f"{path}: '{head}' outside a .subckt")
            elif head[0] == "x":
                positional = [t for t in tokens[1:] if "=" not in t]
                if len(positional) < 2:
                    raise BoundError(f"{path}: {head} has no nets or model")
                params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
                cell.elements.append(Element(head, positional[:-1], positional[-1], params))
            elif head[0] in "rcl":
                if len(tokens) < 4:
                    raise BoundError(f"{path}: {head} needs two nets and a value")
                # Take a kit model's r='1e-2' as 1e-2
                try:
                    value = number(tokens[3].split("=", 1)[-1].strip("'\""))
                except BoundError:
                    raise BoundError(f"{path}: {head} value {tokens[3]!r} is not a number") from None
                cell.elements.append(Element(head, tokens[1:3], None, {}, value))
    return cells


def flatten(cells, name, mapping, path, out, depth=0):
    """Elements of cell name with nets renamed: ports by mapping, inner nets as path.net."""
    if depth > 20:
        raise BoundError(f"{name}: subcircuits nest too deep")
    cell = cells[name]
    for element in cell.elements:
        nets = [mapping.get(net, net if net in ("0", "gnd") else f"{path}{net}") for net in element.nets]
        if element.model in cells:
            child = cells[element.model]
            if len(child.ports) != len(nets):
                raise BoundError(f"{path}{element.name}: {len(nets)} nets for the {len(child.ports)} ports "
                                 f"of {child.name}")
            flatten(cells, child.name, dict(zip(child.ports, nets)), f"{path}{element.name}.", out, depth + 1)
        else:
            out.append(replace(element, name=f"{path}{element.name}", nets=nets))
    return out


class Groups:
    """Nets joined by plain wire resistors, with the resistance between two nets of a group."""

    def __init__(self, wires):
        self.parent = {}
        self.wires = wires
        for wire in wires:
            self.join(*wire.nets)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def resistance(self, a, b):
        """Effective resistance from the group's Laplacian: R = (e_a - e_b)^T L^+ (e_a - e_b)."""
        if self.find(a) != self.find(b):
            raise BoundError(f"{a} and {b} are not joined by wires")
        if a == b:
            return 0.0
        root = self.find(a)
        nets = sorted({n for w in self.wires for n in w.nets if self.find(n) == root})
        index = {net: k for k, net in enumerate(nets)}
        laplacian = np.zeros((len(nets), len(nets)))
        for wire in self.wires:
            if self.find(wire.nets[0]) != root:
                continue
            i, j = index[wire.nets[0]], index[wire.nets[1]]
            if i == j:
                continue
            if wire.value <= 0:
                raise BoundError(f"{wire.name}: wire resistance {wire.value:g} ohm")
            conductance = 1 / wire.value
            laplacian[i, i] += conductance
            laplacian[j, j] += conductance
            laplacian[i, j] -= conductance
            laplacian[j, i] -= conductance
        vector = np.zeros(len(nets))
        vector[index[a]], vector[index[b]] = 1.0, -1.0
        return float(vector @ np.linalg.pinv(laplacian) @ vector)


@dataclass
class Stage:
    """One device of a chain (parallel instances merged): its upper and lower nets, gate and instances."""
    upper: str
    lower: str
    gate: str
    instances: list


class Netlist:
    """The flattened top level of folder/*.spice, read for the RX and TX arms."""

    def __init__(self, folder):
        folder = Path(folder)
        if not folder.is_dir() or not list(folder.glob("*.spice")):
            raise BoundError(f"{folder}: no .spice netlists")
        self.folder = folder
        cells = read_cells(sorted(folder.glob("*.spice")))
        used = {e.model for cell in cells.values() for e in cell.elements}
        tops = [c for c in cells.values() if c.name not in used and {"ant", "rx", "vss"} <= set(c.ports)]
        if len(tops) != 1:
            raise BoundError(f"{folder}: {len(tops)} top cells with ports ANT, RX and VSS "
                             f"({', '.join(c.name for c in tops) or 'none'})")
        self.top = tops[0]
        self.elements = flatten(cells, self.top.name, {p: p for p in self.top.ports}, "", [])
        self.groups = Groups([e for e in self.elements if e.model is None and e.name.split(".")[-1][0] == "r"])
        self.fets = [e for e in self.elements if e.model in (NFET, PFET)]
        self.passives = [e for e in self.elements if e.model in (RESISTOR, MIM)]
        self.merge_stacked_mims()
        for element in self.fets:
            if len(element.nets) < 4:
                raise BoundError(f"{element.name}: {len(element.nets)} nets for a transistor")
        for element in self.passives:
            if len(element.nets) < 2:
                raise BoundError(f"{element.name}: {len(element.nets)} nets for a {element.model}")
        group = self.groups.find

        # Chains of nfet_01v8 along the zap path and the TX arm
        self.series = self.chain("ant", "rx", blocked={group("vss")}, arm="RX series stack")
        self.shunt = self.chain("rx", "vss", blocked={group("ant")}, arm="RX shunt", used=self.series)
        self.tx_series, self.tx_shunt = [], []
        if "tx" in self.top.ports:
            self.tx_series = self.chain("ant", "tx", blocked={group("vss"), group("rx")}, arm="TX series stack")
            self.tx_shunt = self.chain("tx", "vss", blocked={group("ant")}, arm="TX shunt stack",
                                       used=self.tx_series)
        else:
            raise BoundError(f"{self.top.name}: no TX port, so the TX arm at ANT cannot be found")

        # Gate paths: feeds from ANT and returns to a bus
        self.feeds, self.returns = {}, {}
        for stage in self.series + self.shunt:
            self.feeds[stage.gate], self.returns[stage.gate] = self.gate_paths(stage.gate)

    def merge_stacked_mims(self):
        """Fold each cap_mim_m3_2 into the cap_mim_m3_1 of its size on the same two nets."""
        for stacked in [e for e in self.elements if e.model == STACKED_MIM]:
            ends = set(stacked.nets[:2])
            partners = [e for e in self.passives if e.model == MIM and set(e.nets[:2]) == ends
                        and e.get("w") == stacked.get("w") and e.get("l") == stacked.get("l")]
            if not partners:
                raise BoundError(f"{stacked.name}: no cap_mim_m3_1 of its size beneath it")
            partner = partners[0]
            partner.params["m"] = str(partner.get("m", 1) + stacked.get("m", 1))
            self.elements.remove(stacked)

    def chain(self, start, end, blocked, arm, used=()):
        """The one chain of nfet_01v8 from start to end through wire groups, avoiding blocked groups."""
        group = self.groups.find
        taken = {id(e) for stage in used for e in stage.instances}
        edges = {}
        for fet in self.fets:
            if fet.model != NFET or id(fet) in taken:
                continue
            drain, source = group(fet.nets[0]), group(fet.nets[2])
            if drain != source:
                edges.setdefault(frozenset((drain, source)), []).append(fet)
        paths = []

        # Search every simple path of groups
        def search(node, seen, path):
            if len(paths) > 1:
                return
            if node == group(end):
                paths.append(list(path))
                return
            for pair, fets in edges.items():
                if node in pair:
                    other = next(iter(pair - {node}))
                    if other not in seen and other not in blocked:
                        path.append((node, other, fets))
                        search(other, seen | {other}, path)
                        path.pop()

        search(group(start), {group(start)}, [])
        if not paths:
            raise BoundError(f"{self.folder}: no chain of {NFET} from {start.upper()} to {end.upper()}: "
                             f"the {arm} is missing")
        if len(paths) > 1:
            raise BoundError(f"{self.folder}: more than one chain of {NFET} from {start.upper()} to "
                             f"{end.upper()} for the {arm}")
        stages = []
        for upper, lower, fets in paths[0]:
            gates = {f.nets[1] for f in fets}
            if len(gates) != 1:
                raise BoundError(f"parallel devices {', '.join(f.name for f in fets)} of the {arm} have "
                                 f"different gates")
            first = fets[0]
            up = first.nets[0] if group(first.nets[0]) == upper else first.nets[2]
            down = first.nets[2] if up == first.nets[0] else first.nets[0]
            stages.append(Stage(up, down, gates.pop(), fets))
        return stages

    def gate_paths(self, gate):
        """Passive chains from a gate: feeds that reach ANT and resistor returns that end elsewhere.

        A chain runs through nets that hold exactly two res_high_po or cap_mim_m3_1 and nothing else.
        """
        group = self.groups.find
        terminals = {net for fet in self.fets for net in fet.nets[:3]}
        ports = set(self.top.ports)
        by_net = {}
        for element in self.passives:
            for net in element.nets[:2]:
                by_net.setdefault(net, []).append(element)
        feeds, returns = [], []
        for first in by_net.get(gate, []):
            chain, net = [first], gate
            while True:
                element = chain[-1]
                net = element.nets[1] if element.nets[0] == net else element.nets[0]
                if group(net) == group("ant"):
                    break
                others = [e for e in by_net.get(net, []) if e is not element]
                if net in ports or net in terminals or len(others) != 1 or others[0] in chain:
                    break
                chain.append(others[0])
            kinds = {e.model for e in chain}
            if group(net) == group("ant"):
                if MIM not in kinds:
                    raise BoundError(f"gate {gate} has a resistor path to ANT without a blocking MIM "
                                     f"({', '.join(e.name for e in chain)})")
                feeds.append((chain, net))
            elif kinds == {RESISTOR}:
                returns.append((chain, net))
        if len(feeds) > 1:
            raise BoundError(f"gate {gate} has {len(feeds)} feeds from ANT")
        return feeds, returns

    def width(self, stage):
        return sum(e.get("w") * e.get("m", 1) for e in stage.instances)

    def wires(self, stages, top, bottom):
        """Wire resistance at each joint: top to the first device, between devices, last device to bottom."""
        joints = [(top, stages[0].upper)]
        joints += [(stages[k - 1].lower, stages[k].upper) for k in range(1, len(stages))]
        joints.append((stages[-1].lower, bottom))
        return [self.groups.resistance(a, b) for a, b in joints]

    def roles(self):
        """Plate role of each net: the stacks' nodes, the gates and their feeds' nets, and nets a MIM
        couples to one of these (a MIM of picofarads is a few ohms at RF against kilo-ohm resistors)."""
        group = self.groups.find
        by_group = {group("ant"): ("ant",), group("rx"): ("rx",), group("tx"): ("tx",), group("vss"): ("vss",)}
        for prefix, stages in (("series", self.series), ("shunt", self.shunt), ("tx_series", self.tx_series),
                               ("tx_shunt", self.tx_shunt)):
            for k, stage in enumerate(stages):
                by_group.setdefault(group(stage.lower), (f"{prefix}_node", k))
        nets = {e.nets[i] for e in self.elements for i in range(min(2, len(e.nets)))}
        nets |= {"vss", "0"}
        roles = {net: by_group[group(net)] for net in nets if group(net) in by_group}
        roles["0"] = ("vss",)
        for prefix, stages in (("series", self.series), ("shunt", self.shunt)):
            for k, stage in enumerate(stages):
                roles[stage.gate] = (f"{prefix}_gate", k)
                for chain, _ in self.feeds[stage.gate]:
                    for element in chain:
                        for net in element.nets[:2]:
                            roles.setdefault(net, (f"{prefix}_gate", k))

        # Carry a role across each MIM to a net that has none
        mims = [e for e in self.passives if e.model == MIM]
        grown = True
        while grown:
            grown = False
            for mim in mims:
                a, b = mim.nets[:2]
                for known, other in ((a, b), (b, a)):
                    if known in roles and other not in roles:
                        roles[other] = roles[known]
                        grown = True
        return roles

    def across(self, table, stage):
        """Feed-forward MIM across one device, its drain and source groups."""
        group = self.groups.find
        ends = {group(stage.upper), group(stage.lower)}
        return sum(mim_value(table, e) for e in self.passives
                   if e.model == MIM and {group(n) for n in e.nets[:2]} == ends)

    def arm(self, table, name="chosen (ip/)"):
        """The RX arm and the TX arm at one corner's resistor and MIM values."""
        notes, missing = [], []
        devices = []

        # Resolve each gate's feed and its return to a bus
        for prefix, stages in (("m", self.series), ("sh", self.shunt)):
            for k, stage in enumerate(stages):
                label = f"{prefix}{k + 1}"
                feed = None
                returns = self.returns[stage.gate]
                if self.feeds[stage.gate]:
                    chain, _ = self.feeds[stage.gate][0]
                    r_k = sum(resistor_value(table, e, notes) for e in chain if e.model == RESISTOR)
                    c_k = 1 / sum(1 / mim_value(table, e) for e in chain if e.model == MIM)
                    if not returns:
                        raise BoundError(f"{stage.instances[0].name}: a feed on gate {stage.gate} but no resistor "
                                         "from the gate to a bus")
                    if len(returns) > 1:
                        notes.append(f"{label}: {len(returns)} gate returns taken in parallel "
                                     f"({', '.join(net for _, net in returns)})")
                    r_g = 1 / sum(1 / sum(resistor_value(table, e, notes) for e in chain) for chain, _ in returns)
                    feed = Feed(r_k, c_k, r_g)
                else:
                    missing.append(f"no feed from ANT to gate {stage.gate} ({label}, {stage.instances[0].name})")
                devices.append(Device(label, self.width(stage), feed))
        series, shunt = devices[:len(self.series)], devices[len(self.series):]

        # Take the wire resistance at each joint of the zap path
        series_wires = self.wires(self.series, "ant", "rx")
        shunt_wires = self.wires(self.shunt, "rx", "vss")
        if sum(series_wires) + sum(shunt_wires) == 0:
            series_wires, shunt_wires = spread_wires(len(series), len(shunt))
            notes.append(f"no wire resistors on the zap path: {WIRE_DEFAULT} ohm spread over its joints")
        roles = self.roles()
        rx_loads, tx_loads, rx_mims, tx_mims = [], [], [], []

        # Count explicit capacitors to VSS, and the plate of each MIM that has none drawn
        grounds = {"vss", "0"}
        drawn = {e.nets[0] if e.nets[1] in grounds else e.nets[1] for e in self.elements
                 if e.model is None and e.name.split(".")[-1][0] == "c" and set(e.nets) & grounds}
        for element in self.elements:
            if element.model is None and element.name.split(".")[-1][0] == "c" and set(element.nets) & grounds:
                net = element.nets[0] if element.nets[1] in grounds else element.nets[1]
                role = roles.get(net)
                (tx_loads if role and role[0].startswith("tx") else rx_loads).append((element.value, role))
        bare = 0
        for element in self.passives:
            bottom = element.nets[1]
            if element.model != MIM or bottom in grounds or bottom in drawn:
                continue
            bare += 1
            role = roles.get(bottom)
            (tx_mims if role and role[0].startswith("tx") else rx_mims).append((mim_value(table, element), role))
        if bare:
            notes.append(f"{bare} MIMs without a drawn plate capacitor: {PLATE_FRACTION:.1%} of each added")

        # Flag gates that a transistor drives as well
        for stage in self.series + self.shunt:
            drivers = [f.name for f in self.fets if stage.gate in (f.nets[0], f.nets[2])
                       and f not in stage.instances]
            if drivers:
                notes.append(f"gate {stage.gate} is also driven by {', '.join(drivers)}; "
                             "the bound takes its feed alone")
        feed_forward = [self.across(table, stage) for stage in self.series]
        arm = Arm(name, series, shunt, series_wires, shunt_wires, feed_forward, rx_mims, notes, missing, rx_loads)
        tx = TxArm([self.width(s) for s in self.tx_series], [self.across(table, s) for s in self.tx_series],
                   [self.width(s) for s in self.tx_shunt], [self.across(table, s) for s in self.tx_shunt], tx_mims,
                   tx_loads)
        return arm, tx

    def match(self, table, kit=KIT_SPICE):
        """The kit spiral at ANT and the passives behind it down to VSS, as a Branch; None if there is none."""
        group = self.groups.find
        ends = {group("ant"), group("vss")}
        spirals = [e for e in self.elements if e.model and e.model.startswith(INDUCTOR_PREFIX)
                   and any(group(net) == group("ant") for net in e.nets)]
        if not spirals:
            return None
        if len(spirals) > 1:
            raise BoundError(f"{len(spirals)} kit spirals at ANT ({', '.join(e.name for e in spirals)})")
        spiral = spirals[0]

        # Read the spiral's R, L and C from the kit model
        path = Path(kit) / f"{spiral.model}.model.spice"
        if not path.is_file():
            raise BoundError(f"{path}: missing, so the spiral {spiral.name} at ANT cannot be counted")
        cells = read_cells([path])
        if spiral.model not in cells:
            raise BoundError(f"{path}: no .subckt {spiral.model}")
        model = cells[spiral.model]
        if len(model.ports) != len(spiral.nets):
            raise BoundError(f"{spiral.name}: {len(spiral.nets)} nets for the {len(model.ports)} ports of {model.name}")
        inner = flatten(cells, model.name, dict(zip(model.ports, spiral.nets)), f"{spiral.name}.", [])
        if not inner or any(e.model is not None for e in inner):
            raise BoundError(f"{path}: {model.name} is not a network of R, L and C")

        # Gather the passives behind the spiral, out to ANT and VSS
        nets = {net for net in spiral.nets if group(net) not in ends}
        picked = []
        grown = True
        while grown:
            grown = False
            for element in self.elements:
                if element.model not in (MIM, RESISTOR, None) or any(element is e for e in picked):
                    continue
                if nets & set(element.nets[:2]):
                    picked.append(element)
                    new = {net for net in element.nets[:2] if group(net) not in ends} - nets
                    nets |= new
                    grown = grown or bool(new)

        def node(net):
            if group(net) == group("ant"):
                return "ant"
            return "0" if group(net) == group("vss") or net in ("0", "gnd") else net

        elements, notes = [], []
        for element in inner + picked:
            if element.model == MIM:
                kind, value = "c", mim_value(table, element)
            elif element.model == RESISTOR:
                kind, value = "r", resistor_value(table, element, notes)
            else:
                kind, value = element.name.split(".")[-1][0], element.value
            elements.append((kind, node(element.nets[0]), node(element.nets[1]), value))
        inductance = sum(e.value for e in inner if e.name.split(".")[-1][0] == "l")
        return Branch(spiral.name, spiral.model, inductance, [e.name for e in picked], elements)


def resistor_value(table, element, notes):
    """res_high_po resistance: the table's fit at the drawn width, end_ohm + ohm_per_um l, over m."""
    width, length, count = element.get("w"), element.get("l"), element.get("m", 1)
    for entry in table["res_high_po"]["widths"]:
        if abs(entry["w_um"] - width) < 1e-6:
            return (entry["end_ohm"] + entry["ohm_per_um"] * length) / count
    note = f"res_high_po w={width:g} is not in the kit table: sheet resistance times l/w"
    if note not in notes:
        notes.append(note)
    return table["res_high_po"]["sheet_ohm_sq"] * length / width / count


def mim_value(table, element):
    """cap_mim_m3_1 capacitance: the table's area capacitance on the drawn sides grown by dw, times m."""
    mim = table["cap_mim_m3_1"]
    return (mim["ff_per_um2"] * (element.get("w") + mim["dw_um"]) * (element.get("l") + mim["dw_um"])
            * element.get("m", 1) * 1e-15)


# Candidates

def first_cut():
    """Five 1.5 mm series devices, a 1.2 mm shunt, R_G 50 kohm and no feeds: ideal gates."""
    return hand_arm("first cut", [1500.0] * 5, [1200.0], feed_forward=FEED_FORWARD["rx_series"],
                    notes=["no feeds: ideal gates, V_GS 3.3 V below the top and the top gate at ANT",
                           "feed-forward MIMs of the first cut's RX series stack"])


def feasibility_arm():
    """The feasibility run's arm: top 3 mm, four of 2.5 mm, shunt 1.5 mm; R_k 1 kohm, C_k 30 pF."""
    series = [Feed(1e3, 30e-12, 40e3)] * 4 + [Feed(1e3, 30e-12, 10e3)]
    return hand_arm("feasibility arm", [3000.0] + [2500.0] * 4, [1500.0], series, [Feed(3e3, 30e-12, 8e3)],
                    notes=["R_G 40 kohm, 10 kohm on the bottom gate; shunt feed 3 kohm into 8 kohm",
                           "the shunt feed's C_k taken as 30 pF, as the series feeds'"])


def stacked_shunt_arm():
    """The feasibility arm with two 1.5 mm shunt devices in series, which halves the shunt's off C."""
    series = [Feed(1e3, 30e-12, 40e3)] * 4 + [Feed(1e3, 30e-12, 10e3)]
    shunt = [Feed(2e3, 30e-12, 8e3), Feed(3e3, 30e-12, 8e3)]
    return hand_arm("stacked shunt", [3000.0] + [2500.0] * 4, [1500.0, 1500.0], series, shunt,
                    notes=["upper shunt feed 2 kohm into 8 kohm, its source one drop above VSS; "
                           "lower 3 kohm into 8 kohm"])


@dataclass
class Result:
    arm: Arm
    walk: Walk
    start: Walk
    capacitance: dict
    feeds: dict


def evaluate(tables, arms, txs):
    """Bound at the plateau's end and start, capacitance and feed figures of one candidate at every corner."""
    results = {}
    for corner in CORNER_NAMES:
        table, arm, tx = tables[corner], arms[corner], txs[corner]
        feeds = {d.name: feed_figures(table, d, on_in_tx=d in arm.shunt)
                 for d in arm.series + arm.shunt if d.feed}
        results[corner] = Result(arm, bound(table, arm), bound(table, arm, time=0.0),
                                 antenna_capacitance(table, arm, tx), feeds)
    return results


# Print

def flag(text, bad):
    return f"{text} !" if bad else text


def columns(rows, header):
    """Left-aligned text table."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    return "\n".join(lines)


def window_text(window):
    low, high = window
    if low > high:
        return "none"
    return f"{low * 1e9:.1f} to {high * 1e9:.1f}" if math.isfinite(high) else f"above {low * 1e9:.1f}"


def describe(arm):
    series = " + ".join(f"{d.width / 1e3:g}" for d in arm.series)
    shunt = " + ".join(f"{d.width / 1e3:g}" for d in arm.shunt)
    return (f"RX series {series} mm, shunt {shunt} mm; wire {arm.wire:.2f} ohm on the zap path, "
            f"{arm.wire - arm.series_wires[0]:.2f} ohm below the top device")


def highest_feed_vgs(walks):
    """Each fed device's highest V_GS from its feed over the walks, by device name; the top is left out."""
    highest = {}
    for walk in walks:
        for p in walk.points:
            if p.role != "top" and math.isfinite(p.vgs_feed):
                highest[p.device.name] = max(highest.get(p.device.name, -math.inf), p.vgs_feed)
    return highest


def candidate_table(name, results):
    """Per-corner table of one candidate: ANT, node 1, every RX device, capacitance, return loss, window."""
    rows = []
    walks = {c: r.walk for c, r in results.items()}
    starts = {c: r.start for c, r in results.items()}

    def row(label, text):
        rows.append([label] + [text(c) for c in CORNER_NAMES])

    row(f"ANT at the plateau's end (V), row {ANT_MAX_V:g}",
        lambda c: flag(f"{walks[c].ant:.2f}", walks[c].ant > ANT_MAX_V))
    row("ANT at the plateau's start, gates unsagged (V)",
        lambda c: flag(f"{starts[c].ant:.2f}", starts[c].ant > ANT_MAX_V))
    row(f"node 1 (V), limit {NODE1_LIMIT_V:g}", lambda c: flag(f"{walks[c].node1:.2f}", walks[c].node1 > NODE1_LIMIT_V))
    arm = results["tt"].arm
    for k, device in enumerate(arm.series + arm.shunt):
        role = "top" if k == 0 else ("shunt" if device in arm.shunt else "series")

        def point(c, k=k):
            return walks[c].points[k] if walks[c].points else None

        def pair(c, k=k):
            p = point(c, k)
            return "-" if p is None else f"{p.vgs:.2f} / {p.vds:.2f}"

        row(f"{device.name} {role} {device.width / 1e3:g} mm: V_GS / V_DS (V)", pair)
        if k == 0:
            row(f"{device.name} gate lag ANT - V_G (V)", lambda c: f"{walks[c].lag:.2f}")

    def over(c):
        highest = highest_feed_vgs([starts[c], walks[c]])
        names = [f"{name} {value:.2f}" for name, value in highest.items() if value > PAIR_MAX_V]
        return flag(", ".join(names), True) if names else "-"

    row(f"V_GS a feed gives above {PAIR_MAX_V:g} V, start or end", over)
    caps = {c: (r.capacitance["rx"][0], r.capacitance["tx"][0]) for c, r in results.items()}
    row("C at ANT, RX / TX mode (pF)", lambda c: f"{caps[c][0] * 1e12:.2f} / {caps[c][1] * 1e12:.2f}")
    for mode, index in (("RX", 0), ("TX", 1)):
        def loss(c, index=index):
            values = [return_loss_db(caps[c][index], f) for f in (F_LOW, F_HIGH)]
            return flag(f"{values[0]:.1f} / {values[1]:.1f}", min(values) < RL_MIN_DB)
        row(f"return loss {mode} mode, 0.9 / 1.8 GHz (dB)", loss)
    limit = window_condition(1, 1)[1]
    row(f"4 C_RX - C_TX (pF), limit {limit * 1e12:.2f}",
        lambda c: flag(f"{window_condition(*caps[c])[0] * 1e12:.2f}", window_condition(*caps[c])[0] > limit))
    row("shunt spiral window (nH)", lambda c: window_text(spiral_window(caps[c])))
    return columns(rows, [name] + CORNER_NAMES)


def capacitance_lines(result, corner):
    lines = []
    for mode in ("rx", "tx"):
        total, items = result.capacitance[mode]
        parts = ", ".join(f"{label} {value * 1e15:.0f}" for label, value in items)
        lines.append(f"{mode.upper()}-mode C at {corner}: {total * 1e15:.0f} fF = {parts}")
    return lines


def feed_table(results):
    """Each feed's values at tt and its time constants at their worst corner."""
    arm = results["tt"].arm
    rows = []
    for device in arm.series + arm.shunt:
        if not device.feed:
            continue
        feed = device.feed
        sag = worst({c: r.feeds[device.name].sag for c, r in results.items()})
        edge = worst({c: r.feeds[device.name].edge_tau for c, r in results.items()})
        floating = worst({c: r.feeds[device.name].floating for c, r in results.items()}, pick=min)
        rows.append([device.name, f"{feed.r_k / 1e3:.2f}", f"{feed.c_k * 1e12:.1f}", f"{feed.r_g / 1e3:.1f}",
                     f"{feed.ratio:.3f}",
                     f"{sag[1]:.1%} {sag[0]}",
                     flag(f"{edge[1] * 1e9:.1f} ns {edge[0]}", edge[1] > EDGE_TAU_MAX),
                     flag(f"{floating[1]:.1f} {floating[0]}", floating[1] < FLOAT_MIN)])
    if not rows:
        return "feeds: none"
    header = ["feed", "R_k kohm", "C_k pF", "R_G kohm", "ratio", f"gate sag at {SAG_TIME * 1e9:.0f} ns",
              f"(R_k||R_G) C_g <= {EDGE_TAU_MAX * 1e9:.0f} ns", f"w R_k C_g >= {FLOAT_MIN:g}"]
    return columns(rows, header)


def summary_table(evaluated):
    rows = []
    for name, results in evaluated.items():
        walks = {c: r.walk for c, r in results.items()}
        caps = {c: (r.capacitance["rx"][0], r.capacitance["tx"][0]) for c, r in results.items()}
        node = worst({c: w.node1 for c, w in walks.items()})
        c_rx = worst({c: v[0] for c, v in caps.items()})
        c_tx = worst({c: v[1] for c, v in caps.items()}, pick=min)
        losses = {c: min(return_loss_db(v[0], f) for f in (F_LOW, F_HIGH)) for c, v in caps.items()}
        loss = worst(losses, pick=min)
        window = spiral_window([c_rx[1], c_tx[1]])
        rows.append([name] + [flag(f"{walks[c].ant:.2f}", walks[c].ant > ANT_MAX_V) for c in CORNER_NAMES]
                    + [flag(f"{node[1]:.2f} {node[0]}", node[1] > NODE1_LIMIT_V),
                       f"{c_rx[1] * 1e12:.2f} {c_rx[0]}", f"{c_tx[1] * 1e12:.2f} {c_tx[0]}",
                       flag(f"{loss[1]:.1f} {loss[0]}", loss[1] < RL_MIN_DB), window_text(window)])
    header = ["candidate"] + [f"ANT {c}" for c in CORNER_NAMES] + [
        "node 1 worst", "C_RX most", "C_TX least", "RX RL worst", "spiral nH, all corners"]
    return columns(rows, header)


def ohm_text(impedance):
    sign = "+" if impedance.imag >= 0 else "-"
    return f"{impedance.real:.1f} {sign} j{abs(impedance.imag):.1f}"


def band():
    return np.linspace(F_LOW, F_HIGH, BAND_POINTS)


def match_table(results, branches):
    """Per-corner C and return loss at ANT with the spiral branch beside each mode's capacitance."""
    rows = []

    def row(label, text):
        rows.append([label] + [text(c) for c in CORNER_NAMES])

    caps = {c: (r.capacitance["rx"][0], r.capacitance["tx"][0]) for c, r in results.items()}
    row("C at ANT without the spiral, RX / TX mode (pF)",
        lambda c: f"{caps[c][0] * 1e12:.2f} / {caps[c][1] * 1e12:.2f}")
    row("spiral branch, 0.9 / 1.8 GHz (ohm)",
        lambda c: " / ".join(ohm_text(1 / branch_admittance(branches[c].elements, f)) for f in (F_LOW, F_HIGH)))

    # Add the branch to each mode's capacitance
    def admittance(c, index, frequency):
        return 2j * math.pi * frequency * caps[c][index] + branch_admittance(branches[c].elements, frequency)

    for mode, index in (("RX", 0), ("TX", 1)):
        row(f"C at ANT with the spiral, {mode} mode, 0.9 / 1.8 GHz (pF, below 0 inductive)",
            lambda c, index=index: " / ".join(f"{admittance(c, index, f).imag / (2 * math.pi * f) * 1e12:.2f}"
                                              for f in (F_LOW, F_HIGH)))
    for mode, index in (("RX", 0), ("TX", 1)):
        def loss(c, index=index):
            edges = [shunt_return_loss_db(admittance(c, index, f)) for f in (F_LOW, F_HIGH)]
            least = min(shunt_return_loss_db(admittance(c, index, f)) for f in band())
            return flag(f"{edges[0]:.1f} / {edges[1]:.1f} / {least:.1f}", least < RL_MIN_DB)
        row(f"return loss {mode} mode, 0.9 / 1.8 GHz / least (dB)", loss)
    row("sp bench, least RX / TX mode (dB)", lambda c: f"{SP_RUN[c][0]:.1f} / {SP_RUN[c][1]:.1f}")

    def apart(c):
        least = [min(shunt_return_loss_db(admittance(c, index, f)) for f in band()) for index in (0, 1)]
        return " / ".join(f"{model - bench:+.1f}" for model, bench in zip(least, SP_RUN[c]))

    row("model less bench, RX / TX mode (dB)", apart)
    return columns(rows, ["chosen with the spiral"] + CORNER_NAMES)


def bench_table(results):
    """The chosen row's ANT against the esd bench's peak, corner by corner."""
    rows = []
    for corner in CORNER_NAMES:
        end, start = results[corner].walk.ant, results[corner].start.ant
        figure = ESD_RUN[corner]
        rows.append([corner, f"{figure:.2f}", f"{end:.2f}", f"{end - figure:+.2f}", f"{start:.2f}",
                     f"{start - figure:+.2f}"])
    return columns(rows, ["corner", "bench ANT peak", "bound, plateau's end", "end - bench",
                          "bound, plateau's start", "start - bench"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the zap bound of the RX arm for each candidate sizing.")
    parser.add_argument("--tables", default=str(ROOT / "tables"))
    parser.add_argument("--netlists", default=str(ROOT / "ip"))
    args = parser.parse_args(argv)
    log(f"reading {args.tables}")
    tables = load_tables(args.tables)
    log(f"reading {args.netlists}")
    netlist = Netlist(args.netlists)
    log(f"RX series {len(netlist.series)} devices, RX shunt {len(netlist.shunt)}, "
        f"TX series {len(netlist.tx_series)}, TX shunt {len(netlist.tx_shunt)} in {netlist.top.name}")
    chosen = {c: netlist.arm(tables[c]) for c in CORNER_NAMES}
    branches = {c: netlist.match(tables[c]) for c in CORNER_NAMES}
    txs = {c: chosen[c][1] for c in CORNER_NAMES}
    candidates = {arm.name: {c: arm for c in CORNER_NAMES}
                  for arm in (first_cut(), feasibility_arm(), stacked_shunt_arm())}
    candidates[chosen["tt"][0].name] = {c: chosen[c][0] for c in CORNER_NAMES}

    # Bound each candidate at every corner
    evaluated = {}
    for name, arms in candidates.items():
        log(f"bounding {name}")
        evaluated[name] = evaluate(tables, arms, txs)
    print()
    print(f"Zap of {ZAP_CURRENT:g} A, RX arm: the top device saturated, every gate as its feed leaves it at the "
          f"plateau's start and after R_G has drained C_k for {SAG_TIME * 1e9:.0f} ns, at its end; '!' marks a "
          "figure outside its limit.")
    print(f"Capacitance at ANT counts pads, the stacks, the detector's {DETECTOR_C_ESTIMATE * 1e15:.0f} fF "
          f"estimate and each MIM's met3 plate ({PLATE_FRACTION:.1%}, or as drawn) by its node's RF fraction "
          "squared; a row read from the netlists also counts their drawn wire capacitors.")
    for name, results in evaluated.items():
        arm = results["tt"].arm
        print()
        print(f"== {name}: {describe(arm)}")
        for note in arm.notes:
            print(f"   note: {note}")
        for item in arm.missing:
            print(f"   missing: {item}")
        if arm.missing:
            print("   the row takes an ideal gate wherever a feed is missing")
        print(candidate_table(name, results))
        for line in capacitance_lines(results["ss_hot"], "ss_hot"):
            print(f"   {line}")
        print(feed_table(results))

    # Compare the feasibility arm with its run
    print()
    print("== summary")
    print(summary_table(evaluated))
    feasibility = feasibility_arm()
    bare = replace(feasibility, series_wires=[0.0] * len(feasibility.series_wires),
                   shunt_wires=[0.0] * len(feasibility.shunt_wires))
    print()
    print("== feasibility arm against its run (idealised arm, no wire)")
    rows = []
    for corner, figure in FEASIBILITY_RUN.items():
        without = bound(tables[corner], bare).ant
        with_wire = evaluated[feasibility.name][corner].walk.ant
        rows.append([corner, f"{figure:.2f}", f"{without:.2f}", f"{without - figure:+.2f}", f"{with_wire:.2f}"])
    print(columns(rows, ["corner", "run ANT peak", "bound, no wire", "bound - run", "bound, wired"]))

    # Compare the chosen row with the esd and sp benches
    results = evaluated[chosen["tt"][0].name]
    print()
    print("== chosen (ip/) against the esd bench (schematic, signoff sim, 2026-12-21)")
    print(bench_table(results))
    print()
    branch = branches["tt"]
    if branch is None:
        print("== chosen (ip/): no kit spiral at ANT in the netlists, so no return loss with it")
    else:
        print(f"== chosen (ip/) with the kit spiral at ANT: {branch.spiral} ({branch.model}, "
              f"{branch.inductance * 1e9:.2f} nH in the kit model) to VSS through {', '.join(branch.behind)}")
        print(f"   against the sp bench (schematic, signoff sim, 2026-12-21); the model takes each mode's C "
              f"across a matched {Z0:g} ohm line, least over {F_LOW / 1e9:g} to {F_HIGH / 1e9:g} GHz in "
              f"{BAND_POINTS} points")
        print(match_table(results, branches))
    log("done")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BoundError as error:
        log(f"failed: {error}", sys.stderr)
        sys.exit(1)
