#!/usr/bin/env python3
# First-cut sizes from the kit tables

import argparse
import contextlib
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNER_NAMES = ["tt", "ss_hot", "ss_cold", "ff_hot"]

# Ports and swing
Z0 = 50.0
TX_POWER_DBM = 20.0
TX_PEAK_V = math.sqrt(2 * Z0 * 10 ** (TX_POWER_DBM / 10) * 1e-3)
ANT_PEAK_V = 3.1
PAD_C = 100e-15
F_LOW = 0.9e9
F_HIGH = 1.8e9

# Stacks
SHARE_MAX = 0.2
OFF_HOLD_THRESHOLDS = 2.0
TX_SERIES_DEPTH_MIN = 2
UNIT_W = 100.0
UNIT_NF = 20
UNIT_L = 0.15

# Gate and body resistors
FLOAT_PRODUCT = 30.0
GATE_CHARGE_TAU_PER_EDGE = 1 / 3
TX_GATE_HOLD_TAU = 1e-6

# Losses (dB)
NF_LIMIT_DB = 1.6
NF_TEMPERATURE = 358.15
RX_RON_BUDGET_DB = 0.25
RX_SHUNT_C_BUDGET_DB = 0.35
RX_RESISTOR_LOAD_BUDGET_DB = 0.15
RX_EXTRACTION_BUDGET_DB = 0.2
TX_RON_BUDGET_DB = 0.5
TX_SHUNT_RON_MAX = 10.0

# Return loss
SHUNT_C_BUDGET = 1.1e-12
DETECTOR_C_ESTIMATE = 30e-15

# Zap
ZAP_CURRENT = 1.2
ZAP_VGS = 3.0
ZAP_CORNER = "ss_cold"
RX_SERIES_ZAP_VDS = 0.55
RX_SHUNT_ZAP_VDS = 1.0
TX_SERIES_ZAP_PAIR_V = 1.5
PAIR_MAX_V = 3.6
ANT_MAX_V = 6.0
ANT_PLATEAU_MARGIN_V = 1.0
ZAP_EDGE = 10e-9
ZAP_PULSE = 100e-9
BODY_TAU_PER_PULSE = 1 / 5

# Detector and hold
THRESHOLD_MARGIN_V = 0.35
THRESHOLD_V = ANT_PEAK_V + THRESHOLD_MARGIN_V
THRESHOLD_CURRENT = 3e-6
STRING_ZAP_CURRENT = 5e-3
HOLD_TAU = 1e-6
HOLD_TAU_MARGIN = 1.5
H_QUIET_V = 0.1
STRING_DNW_LEAK_FRACTION = 0.1
DIODE_FORWARD_V = 0.4

# Select drive
BUS_RIPPLE_V = 0.2
BUS_TAU_MAX = 0.1e-6
DRIVER_N_W = 1.0
DRIVER_FANOUT = 2
DRIVER_P_TO_N = 2

# Resistor and MIM drawing
RESISTOR_W = 0.35
RESISTOR_L_STEP = 0.1
RESISTOR_FIT_L_STEP = 0.01
MIM_SIDE_STEP = 0.1

# Rebuilt RX arm as the select drive sees it (ip/rx_core.spice)
# Feed MIMs and gates behind the RX series gate resistors, at the ss corners
RX_SERIES_BUS_C = 130e-12

# Choices set in simulation
# Each overrides or picks inside the rule printed beside it; the benches are the judge.
# The rx_ and detector entries are the first-cut RX arm's, printed only as history.
TX_SHUNT_DEPTH = 6
TX_SERIES_DEPTH = 3
TX_SERIES_WIDTH = 700.0
TX_SHUNT_WIDTH = 300.0
GATE_RESISTOR = {"rx_shunt": 50e3, "tx_series": 360e3, "tx_shunt": 500e3}
BODY_RESISTOR = {"rx_series": 50e3, "rx_shunt": 50e3, "tx_series": 50e3, "tx_shunt": 50e3}
FEED_FORWARD = {
    "rx_series": [940e-15, 433e-15, 121e-15, 0.0, 87e-15],
    "tx_shunt": [395e-15, 226e-15, 109e-15, 29e-15, 0.0, 19e-15],
}
DNW_RESISTOR = {"rx_series": 500e3, "rx_shunt": 500e3, "tx_shunt": 500e3, "detector": 167e3}
HOLD_CAPACITOR = 10e-12
HOLD_RESISTOR = 170e3
BUS_CAPACITOR = 4e-12
SELECT_RESISTOR = 1e3

# Drawn to the kit table's fit at this width, ends included; the others to the nominal sheet
FIT_WIDTH = {"tx_series.gate_resistor": 0.35, "seldrv.select_resistor": 1.41}


class SizingError(RuntimeError):
    """Tables missing, garbled or out of range."""


def log(message, stream=None):
    print(f"sizing: {message}", file=stream or sys.stdout, flush=True)


def load_tables(folder):
    """Read tables/kit_<corner>.json for every corner."""
    tables = {}
    for corner in CORNER_NAMES:
        path = Path(folder) / f"kit_{corner}.json"
        if not path.is_file():
            raise SizingError(f"{path}: missing (run tools/kit_tables.py)")
        try:
            table = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise SizingError(f"{path}: not JSON ({error})") from None
        for key in ("ron", "off", "terminal_off_ff_per_um", "terminal_on_ff_per_um", "output",
                    "diode", "res_high_po", "cap_mim_m3_1", "wells", "idsat", "vdd"):
            if key not in table:
                raise SizingError(f"{path}: no '{key}'")
        tables[corner] = table
    return tables


def worst(values, pick=max):
    """Return (corner, value) of the worst corner; pick is max or min."""
    if not values:
        raise SizingError("no corners to pick from")
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def loss_db_series(resistance):
    """Insertion loss of a series resistance between matched ports."""
    return 20 * math.log10(1 + resistance / (2 * Z0))


def series_resistance_for_loss(loss_db):
    return 2 * Z0 * (10 ** (loss_db / 20) - 1)


def shunt_conductance_for_loss(loss_db):
    return 2 / Z0 * (10 ** (loss_db / 20) - 1)


def shunt_c_for_loss(loss_db, frequency):
    """Shunt capacitance whose mismatch loss is loss_db."""
    x = math.sqrt(10 ** (loss_db / 10) - 1)
    return 2 * x / (2 * math.pi * frequency * Z0)


def s11_db_shunt_c(capacitance, frequency):
    x = 2 * math.pi * frequency * capacitance * Z0 / 2
    return 20 * math.log10(x / math.sqrt(1 + x * x))


def units(width):
    """Round a width up to whole unit devices."""
    return max(1, math.ceil(width / UNIT_W - 1e-9))


def units_nearest(width):
    """Round a width to the nearest whole unit devices."""
    return max(1, int(math.floor(width / UNIT_W + 0.5)))


def ron_w(table, vgs):
    ron = table["ron"]
    return float(np.interp(vgs, ron["vgs_v"], ron["ron_w_ohm_um"]))


def drain_current_per_um(table, vgs, vds):
    """I_D/W (A/um) from the output grid."""
    output = table["output"]
    grid = np.array(output["id_ma_per_um"]) * 1e-3
    row = [float(np.interp(vds, output["vds_v"], line)) for line in grid]
    return float(np.interp(vgs, output["vgs_v"], row))


def vds_for_current(table, vgs, current_per_um):
    """Smallest V_DS at which the device carries current_per_um; inf if it cannot."""
    output = table["output"]
    vds = np.array(output["vds_v"])
    current = np.array([drain_current_per_um(table, vgs, v) for v in vds])
    if current.max() < current_per_um:
        return math.inf
    return float(np.interp(current_per_um, current, vds))


def diode_voltage(table, width, current):
    """V of one diode-connected device of a tabulated width at a current."""
    for device in table["diode"]["devices"]:
        if abs(device["w_um"] - width) < 1e-6:
            log_i = np.array(device["log10_i"])
            if not log_i[0] <= math.log10(current) <= log_i[-1]:
                raise SizingError(f"{current:g} A outside the diode table")
            return float(np.interp(math.log10(current), log_i, device["v_v"]))
    raise SizingError(f"no diode of width {width} um in the table")


def diode_current(table, width, voltage):
    for device in table["diode"]["devices"]:
        if abs(device["w_um"] - width) < 1e-6:
            return float(10 ** np.interp(voltage, device["v_v"], device["log10_i"]))
    raise SizingError(f"no diode of width {width} um in the table")


def stack_shares(c_device, c_node, c_feed):
    """Voltage share of each off device of a capacitive stack, RF end first.

    c_device[k] and c_feed[k] sit across device k; c_node[k] loads the node below device k
    to VSS (the last node is the grounded end). Returns the fraction of the RF voltage
    across each device.
    """
    count = len(c_device)
    across = np.asarray(c_device, dtype=float) + np.asarray(c_feed, dtype=float)
    node = np.asarray(c_node, dtype=float)
    # Solve the ladder for node voltages with V0 = 1 and V_N = 0
    matrix = np.zeros((count - 1, count - 1))
    source = np.zeros(count - 1)
    for k in range(count - 1):
        matrix[k, k] = across[k] + across[k + 1] + node[k]
        if k > 0:
            matrix[k, k - 1] = -across[k]
        if k < count - 2:
            matrix[k, k + 1] = -across[k + 1]
    source[0] = across[0]
    inner = np.linalg.solve(matrix, source) if count > 1 else np.array([])
    voltages = np.concatenate([[1.0], inner, [0.0]])
    return -np.diff(voltages)


def graded_feed_forward(count, c_node):
    """Feed-forward capacitance across device k (RF end first) that equalises the stack."""
    return [c_node * (count - k) * (count - k + 1) / 2 for k in range(1, count)] + [0.0]


def resistance(table, width, length):
    """res_high_po resistance at the table's sheet resistance, l/w squares."""
    return table["res_high_po"]["sheet_ohm_sq"] * length / width


def resistance_fit(table, width, length):
    """res_high_po resistance by the table's fit at the drawn width, ends included."""
    for entry in table["res_high_po"]["widths"]:
        if abs(entry["w_um"] - width) < 1e-6:
            return entry["end_ohm"] + entry["ohm_per_um"] * length
    raise SizingError(f"no res_high_po width {width} in the table")


def resistor_length(table, target, width=RESISTOR_W):
    """Drawn length of a res_high_po for a resistance at the table's sheet resistance."""
    length = target * width / table["res_high_po"]["sheet_ohm_sq"]
    return max(round(round(length / RESISTOR_L_STEP) * RESISTOR_L_STEP, 3), 0.5)


def resistor_length_fit(table, target, width):
    """Drawn length of a res_high_po whose resistance by the table's fit, ends included, is target."""
    for entry in table["res_high_po"]["widths"]:
        if abs(entry["w_um"] - width) < 1e-6:
            length = (target - entry["end_ohm"]) / entry["ohm_per_um"]
            if length < 0.5:
                raise SizingError(f"{target:g} ohm needs under 0.5 um of res_high_po at w={width:g}")
            return round(round(length / RESISTOR_FIT_L_STEP) * RESISTOR_FIT_L_STEP, 3)
    raise SizingError(f"no res_high_po width {width} in the table")


def ohms(value):
    """A resistance in kohm, or in Mohm from 1 Mohm up."""
    return f"{value / 1e6:.3g} Mohm" if value >= 1e6 else f"{value / 1e3:.3g} kohm"


def mim_side(table, capacitance, whole=False):
    """Side of a square cap_mim_m3_1 at the table's area capacitance.

    Sides are drawn to 0.1 um, or rounded down to whole micrometres for large capacitors.
    """
    side = math.sqrt(capacitance * 1e15 / table["cap_mim_m3_1"]["ff_per_um2"])
    if whole:
        return float(math.floor(side + 1e-9))
    return round(round(side / MIM_SIDE_STEP) * MIM_SIDE_STEP, 3)


def mim_capacitance(table, side, edge=False):
    """Capacitance of a square cap_mim_m3_1; edge adds the table's side growth."""
    mim = table["cap_mim_m3_1"]
    grown = side + (mim["dw_um"] if edge else 0.0)
    return mim["ff_per_um2"] * grown * grown * 1e-15


def well_capacitance(table, count):
    """Deep n-well to substrate of count unit devices, reverse biased at VDD."""
    area = table["unit"]["dnw_area_um2"] * count
    ps2dn = table["wells"]["ps2dn"]["reverse"]
    return (ps2dn["ff_per_um2"] * area + ps2dn["ff_per_um"] * 4 * math.sqrt(area)) * 1e-15


class Report:
    def __init__(self):
        self.rows = []
        self.history = False

    @contextlib.contextmanager
    def first_cut(self):
        """Mark the rows added inside as first-cut history, which no netlist carries."""
        self.history = True
        try:
            yield
        finally:
            self.history = False

    def add(self, row):
        if self.history:
            row.update(key=None, kind="history" if row["kind"] == "size" else f"history {row['kind']}")
        self.rows.append(row)

    def size(self, block, name, value, unit, rule, key=None):
        self.add({"block": block, "size": name, "value": value, "unit": unit, "rule": rule,
                  "key": key, "kind": "size"})

    def conflict(self, block, name, options, choice):
        text = "; ".join(f"{label}: {value}" for label, value in options)
        label = "first-cut CONFLICT" if self.history else "CONFLICT"
        self.add({"block": block, "size": name, "value": "", "unit": "",
                  "rule": f"{label} {text}; chosen: {choice}", "key": None, "kind": "conflict"})

    def resistor(self, table, block, name, key, target, rule):
        """Draw a res_high_po for target ohms and print its resistance at the table's corner.

        A key in FIT_WIDTH is drawn at that width to the table's fit and prints the fit's
        resistance; the others are drawn at RESISTOR_W to the nominal sheet.
        """
        width = FIT_WIDTH.get(key)
        if width is None:
            length = resistor_length(table, target)
            drawn = resistance(table, RESISTOR_W, length)
            fit = resistance_fit(table, RESISTOR_W, length)
            self.size(block, name, drawn / 1e3, "kohm",
                      f"{rule}; res_high_po w={RESISTOR_W:g} l={length:g} "
                      f"({fit / 1e3:.1f} kohm by the {RESISTOR_W:g} um fit)", key)
            return length
        length = resistor_length_fit(table, target, width)
        fit = resistance_fit(table, width, length)
        sheet = resistance(table, width, length)
        self.size(block, name, fit / 1e3, "kohm",
                  f"{rule}; res_high_po w={width:g} l={length:g} by the {width:g} um fit, ends included "
                  f"({sheet / 1e3:.4g} kohm at the nominal sheet)", key)
        self.rows[-1]["fit_w_um"] = width
        return length

    def mim(self, table, block, name, key, target, rule, whole=False):
        """Draw a square cap_mim_m3_1 for target farads and print its capacitance."""
        if target <= 0:
            self.size(block, name, 0.0, "fF", rule, key)
            return 0.0
        side = mim_side(table, target, whole)
        edge = mim_capacitance(table, side, edge=True)
        self.size(block, name, mim_capacitance(table, side) * 1e15, "fF",
                  f"{rule}; cap_mim_m3_1 {side:g} x {side:g} um "
                  f"({edge * 1e15:.0f} fF with the {table['cap_mim_m3_1']['dw_um']:g} um edge)", key)
        return side

    def print(self):
        header = f"{'block':<10} {'size':<22} {'value':>12} {'unit':<6} rule"
        current = [row for row in self.rows if not row["kind"].startswith("history")]
        history = [row for row in self.rows if row["kind"].startswith("history")]
        print(header)
        for row in current:
            print_row(row)
        if history:
            print()
            print("First-cut RX arm, history: the rebuilt RX core (ip/rx_core.spice), sized with tools/bound.py "
                  "and the esd bench, supersedes these rows, and no netlist carries them.")
            print(header)
            for row in history:
                print_row(row)

    def json(self, tables_folder):
        # Write a value that cannot be reached (inf) as null
        rows = [{**row, "value": None} if isinstance(row["value"], float) and not math.isfinite(row["value"])
                else row for row in self.rows]
        return {"tables": str(tables_folder),
                "unit": {"device": "sky130_fd_pr__nfet_01v8", "w_um": UNIT_W, "nf": UNIT_NF, "l_um": UNIT_L},
                "rows": rows}


def print_row(row):
    value = row["value"]
    shown = f"{value:.4g}" if isinstance(value, float) else str(value)
    print(f"{row['block']:<10} {row['size']:<22} {shown:>12} {row['unit']:<6} {row['rule']}")


def gate_capacitances(tables):
    """Least off, largest on and least on gate capacitance per um over the corners."""
    _, cg_off = worst({c: t["terminal_off_ff_per_um"]["gg"] * 1e-15 for c, t in tables.items()}, pick=min)
    _, cg_on = worst({c: t["terminal_on_ff_per_um"]["gg"] * 1e-15 for c, t in tables.items()})
    _, cg_on_least = worst({c: t["terminal_on_ff_per_um"]["gg"] * 1e-15 for c, t in tables.items()}, pick=min)
    return cg_off, cg_on, cg_on_least


def body_capacitance(tables):
    """Least body capacitance per um over the corners."""
    return worst({c: (t["terminal_off_ff_per_um"]["db"] + t["terminal_off_ff_per_um"]["sb"]
                      + t["terminal_off_ff_per_um"]["gb"]) * 1e-15 for c, t in tables.items()}, pick=min)[1]


def body_resistor(report, tables, block, width):
    """Print the body resistor of one stack against its floating and following rules."""
    body = body_capacitance(tables) * width
    omega = 2 * math.pi * F_LOW
    r_float = FLOAT_PRODUCT / (omega * body)
    r_follow = ZAP_PULSE * BODY_TAU_PER_PULSE / body
    rule = nice_down(min(max(r_float, 10e3), r_follow)) if r_float <= r_follow else nice(r_float)
    chosen = BODY_RESISTOR[block]
    note = "" if abs(chosen - rule) <= 0.02 * rule else ", set in simulation"
    report.conflict(block, "R_B", [(f"w R_B C_body >= {FLOAT_PRODUCT:.0f}", f">= {r_float / 1e3:.2f} kohm"),
                                   ("body follows its source in 1/5 of the pulse",
                                    f"<= {r_follow / 1e3:.1f} kohm")],
                    f"{chosen / 1e3:.0f} kohm{note}")
    report.resistor(tables["tt"], block, "R_B", f"{block}.body_resistor", chosen, "to its own source")


def feed_forward(report, tables, block, width, depth):
    """Print the graded and the chosen feed-forward MIMs of one stack and its top share."""
    tt, ff_hot = tables["tt"], tables["ff_hot"]
    notes = {("rx_series", 5): "the on RX shunt lifts this share",
             ("tx_shunt", 6): "to VSS, across the grounded device"}
    chosen = FEED_FORWARD[block]
    if len(chosen) != depth:
        raise SizingError(f"{block}: {len(chosen)} feed-forward capacitors for {depth} devices")
    drawn = [mim_capacitance(tt, mim_side(tt, value)) if value > 0 else 0.0 for value in chosen]
    c_ds = ff_hot["off"]["c_ds_ff_per_um"][0] * 1e-15 * width
    c_node = (ff_hot["off"]["c_d_vss_ff_per_um"][0] + ff_hot["off"]["c_s_vss_ff_per_um"][0]) * 1e-15 * width
    graded = graded_feed_forward(depth, c_node)
    report.conflict(block, "C_ff", [
        (f"graded for equal shares with node C {c_node * 1e15:.1f} fF (ff_hot)",
         "/".join(f"{value * 1e15:.0f}" for value in graded) + " fF")],
        "/".join(f"{value * 1e15:.0f}" for value in chosen) + " fF, set in simulation")
    for k, value in enumerate(chosen, start=1):
        note = notes.get((block, k), "set in simulation" if value > 0 else "none needed")
        report.mim(tt, block, f"C_ff across device {k}", f"{block}.feed_forward_{k}", value, note)
    bare = stack_shares([c_ds] * depth, [c_node] * depth, [0.0] * depth)
    lumped = stack_shares([c_ds] * depth, [c_node] * depth, drawn)
    report.size(block, "top share without C_ff", float(bare[0]), "",
                f"lumped ladder at ff_hot; with the drawn C_ff {float(lumped[0]):.3f}, largest "
                f"{float(max(lumped)):.3f}; limit {SHARE_MAX}; the share bench is the judge")
    return drawn


def dnw_resistor(report, tables, block, count, extra=None):
    """Print the deep n-well resistor of a block of count unit devices; extra adds a lower bound."""
    omega = 2 * math.pi * F_LOW
    dnw_c = worst({c: well_capacitance(t, count) for c, t in tables.items()}, pick=min)[1]
    r_float = FLOAT_PRODUCT / (omega * dnw_c)
    options = [(f"floats at RF, w R C_dnw >= {FLOAT_PRODUCT:.0f}", f">= {r_float / 1e3:.1f} kohm")]
    rule = r_float
    if extra:
        label, bound = extra
        options.append((label, f">= {bound / 1e6:.2f} Mohm"))
        rule = max(rule, bound)
    chosen = DNW_RESISTOR[block]
    if chosen < rule:
        report.conflict(block, "deep n-well R", options, f"{chosen / 1e3:.0f} kohm, set in simulation")
    report.resistor(tables["tt"], block, "deep n-well R", f"{block}.dnw_resistor", chosen,
                    "; ".join(f"{label} needs {value}" for label, value in options) + "; to VDD")


def size(tables):
    report = Report()
    tt, ff_hot = tables["tt"], tables["ff_hot"]
    omega = 2 * math.pi * F_LOW

    # Keep the first-cut RX arm as history
    with report.first_cut():
        first = first_cut_rx(tables, report)

    # TX shunt depth from the swing
    vt_ff = ff_hot["threshold_constant_current_v"]
    depth_share = math.ceil(1 / SHARE_MAX - 1e-9)
    txsh_rule = max(depth_share, math.ceil(TX_PEAK_V / (OFF_HOLD_THRESHOLDS * vt_ff)))
    txsh_depth = TX_SHUNT_DEPTH
    if txsh_depth != txsh_rule:
        report.conflict("tx_shunt", "depth", [(f"share <= {SHARE_MAX} and 2 Vt a device", f"{txsh_rule}")],
                        f"{txsh_depth}, set in simulation")
    report.size("tx_shunt", "depth", txsh_depth, "",
                f"{1 / txsh_depth:.2f} of the {TX_PEAK_V:.2f} V TX peak a device", "tx_shunt.depth")

    # TX series depth from the zap
    txs_first = max(TX_SERIES_DEPTH_MIN, math.ceil(first["plateau"] / TX_SERIES_ZAP_PAIR_V - 1e-9))
    txs_rule = max(TX_SERIES_DEPTH_MIN, math.ceil(ANT_MAX_V / TX_SERIES_ZAP_PAIR_V - 1e-9))
    txs_depth = TX_SERIES_DEPTH
    if txs_depth != txs_rule:
        report.conflict("tx_series", "depth", [
            (f"ANT up to the {ANT_MAX_V} V zap limit of the rebuilt RX arm over pairs under "
             f"{TX_SERIES_ZAP_PAIR_V} V", f"{txs_rule}")],
            f"{txs_depth}, kept from the first cut; {ANT_MAX_V / txs_depth:.1f} V a pair at {ANT_MAX_V} V lies "
            f"under the {PAIR_MAX_V} V pair limit, and the esd bench's pair table is the judge")
    report.size("tx_series", "depth", txs_depth, "",
                f"zap: the first-cut RX arm's ANT plateau {first['plateau']:.2f} V at {ZAP_CORNER} over pairs "
                f"under {TX_SERIES_ZAP_PAIR_V} V while it conducts needs {txs_first}; at least {TX_SERIES_DEPTH_MIN}",
                "tx_series.depth")

    # TX series width from its loss
    ron_corner, ron_worst = worst({c: ron_w(t, t["vdd"]) for c, t in tables.items()})
    r_tx = series_resistance_for_loss(TX_RON_BUDGET_DB)
    w_tx_rule = units(txs_depth * ron_worst / r_tx) * UNIT_W
    w_tx = TX_SERIES_WIDTH
    r_tx_chosen = txs_depth * ron_worst / w_tx
    if w_tx != w_tx_rule:
        report.conflict("tx_series", "width", [
            (f"TX Ron {r_tx:.2f} ohm ({TX_RON_BUDGET_DB} dB) at {ron_corner}", f"{w_tx_rule:.0f} um")],
            f"{w_tx:.0f} um, {loss_db_series(r_tx_chosen):.2f} dB, set in simulation on the extracted "
            "RX core, whose off load at ANT left 0.5 mm at 1.55 dB TX loss at ss_hot; a narrow arm "
            "loads ANT less in RX mode")
    report.size("tx_series", "width per device", w_tx, "um",
                f"{r_tx_chosen:.1f} ohm stack at {ron_corner}, small off load on ANT; "
                f"carries {TX_PEAK_V / Z0 * 1e3:.0f} mA peak")
    report.size("tx_series", "units (w=100 nf=20)", units(w_tx), "m", "", "tx_series.units")

    # TX shunt from its on resistance in RX mode
    w_txsh_rule = units(txsh_depth * ron_worst / TX_SHUNT_RON_MAX) * UNIT_W
    w_txsh = TX_SHUNT_WIDTH
    r_txsh = txsh_depth * ron_worst / w_txsh
    if w_txsh != w_txsh_rule:
        report.conflict("tx_shunt", "width", [
            (f"Ron <= {TX_SHUNT_RON_MAX} ohm in RX mode at {ron_corner}", f"{w_txsh_rule:.0f} um")],
            f"{w_txsh:.0f} um, {r_txsh:.1f} ohm, set in simulation; light off load on TX")
    report.size("tx_shunt", "width per device", w_txsh, "um",
                f"{r_txsh:.1f} ohm grounds TX in RX mode at {ron_corner}; light off load")
    report.size("tx_shunt", "units (w=100 nf=20)", units(w_txsh), "m", "", "tx_shunt.units")

    # Gate resistors
    widths = {"tx_series": w_tx, "tx_shunt": w_txsh}
    reasons = {"tx_series": "holds the off gates near their midpoints through the 100 ns zap, set in "
                            "simulation as 500 kohm at 0.5 mm and scaled with the width to keep the gate's "
                            "time constant; 1.4 times that left this arm on 1 us after an edge to RX with "
                            "fast devices and high passives, and the edge rule yields",
               "tx_shunt": "holds the off gates near their midpoints through a zap in TX mode, when "
                           "TX follows ANT through the on TX series arm; 100 kohm left 4.6 V from the top "
                           "drain to its gate at ff_hot, set in simulation"}
    cg_off, cg_on, _ = gate_capacitances(tables)
    for block, width in widths.items():
        r_float = FLOAT_PRODUCT / (omega * cg_off * width)
        r_charge = ZAP_EDGE * GATE_CHARGE_TAU_PER_EDGE / (cg_on * width)
        options = [(f"w R_G C_g,off >= {FLOAT_PRODUCT:.0f}", f">= {r_float / 1e3:.1f} kohm")]
        if block == "tx_series":
            r_hold = TX_GATE_HOLD_TAU / (cg_on * width)
            options.append((f"R_G C_g,on about {TX_GATE_HOLD_TAU * 1e6:g} us keeps the off gates near their "
                            "midpoints to the pulse's end", f"about {ohms(r_hold)}"))
        options.append((f"charge the gate in the {ZAP_EDGE * 1e9:.0f} ns edge", f"<= {r_charge / 1e3:.2f} kohm"))
        chosen = GATE_RESISTOR[block]
        report.conflict(block, "R_G", options, f"{ohms(chosen)} ({reasons[block]})")
        report.resistor(tt, block, "R_G", f"{block}.gate_resistor", chosen,
                        f"w R_G C_g,off {omega * chosen * cg_off * width:.0f} at 0.9 GHz; "
                        f"gate tau on {chosen * cg_on * width * 1e9:.0f} ns")

    # Body resistors
    for block, width in widths.items():
        body_resistor(report, tables, block, width)

    # Graded feed-forward capacitors at ff_hot
    feed_forward(report, tables, "tx_shunt", w_txsh, txsh_depth)

    # Bus decoupling
    side = mim_side(tt, BUS_CAPACITOR, whole=True)
    c_bus = mim_capacitance(tt, side)
    report.mim(tt, "seldrv", "bus decoupling C", "seldrv.bus_capacitor", BUS_CAPACITOR,
               f"{BUS_CAPACITOR * 1e12:.0f} pF set in simulation; the rebuilt RX arm's feeds now drive the off "
               "RX series gates, whose bus ripple this script does not model", whole=True)

    # Select resistor from the bus time constant
    width = FIT_WIDTH["seldrv.select_resistor"]
    c_rx_bus = c_bus + RX_SERIES_BUS_C
    r_select_tau = BUS_TAU_MAX / c_rx_bus
    length = resistor_length_fit(tt, SELECT_RESISTOR, width)
    settle = {c: resistance_fit(t, width, length) * c_rx_bus for c, t in tables.items()}
    settle_corner, settle_most = worst(settle)
    if SELECT_RESISTOR > r_select_tau:
        report.conflict("seldrv", "R_sel", [
            (f"R_sel x bus C under {BUS_TAU_MAX * 1e6:.1f} us ({c_bus * 1e12:.1f} pF bus and "
             f"{RX_SERIES_BUS_C * 1e12:.0f} pF of RX series feeds and gates)", f"<= {ohms(r_select_tau)}")],
            f"{ohms(SELECT_RESISTOR)}, set in simulation; bus tau {settle_most * 1e6:.2f} us at {settle_corner}, "
            "and the mode bench measures each path 1 us after its select edge")
    report.resistor(tt, "seldrv", "R_sel", "seldrv.select_resistor", SELECT_RESISTOR,
                    f"bus tau {settle_most * 1e6:.2f} us at {settle_corner} with {RX_SERIES_BUS_C * 1e12:.0f} pF "
                    "behind the RX series gate resistors; H now drives only the RX core's bus paths to VSS, so "
                    "the first cut's zap hold rule on R_sel lapses")

    # Select drivers
    driver_n = DRIVER_N_W * DRIVER_FANOUT
    driver_corner, driver_ron = worst({c: ron_w(t, t["vdd"]) / driver_n for c, t in tables.items()})
    report.size("seldrv", "input inverter n", DRIVER_N_W, "um", "small; drives only the output inverter",
                "seldrv.input_n_width")
    report.size("seldrv", "input inverter p", DRIVER_N_W * DRIVER_P_TO_N, "um", "p twice n",
                "seldrv.input_p_width")
    report.size("seldrv", "output inverter n", driver_n, "um",
                f"fanout {DRIVER_FANOUT}; {driver_ron:.0f} ohm on at {driver_corner}, in series with R_sel",
                "seldrv.output_n_width")
    report.size("seldrv", "output inverter p", driver_n * DRIVER_P_TO_N, "um", "p twice n; the tables hold no pfet",
                "seldrv.output_p_width")

    # Deep n-wells of the TX arm
    report.size("tx_series", "deep n-well", "", "",
                "the RX core's detector biases it through the DNW port; no resistor of its own")
    dnw_resistor(report, tables, "tx_shunt", txsh_depth * w_txsh / UNIT_W)
    return report


def first_cut_rx(tables, report):
    """Print the first-cut RX arm's sizes and return the figures the TX arm took from them."""
    tt, ff_hot = tables["tt"], tables["ff_hot"]
    zap = tables[ZAP_CORNER]
    omega = 2 * math.pi * F_LOW

    # Stack depths from the swing
    vt_ff = ff_hot["threshold_constant_current_v"]
    depth_share = math.ceil(1 / SHARE_MAX - 1e-9)
    depth_hold = math.ceil(ANT_PEAK_V / (OFF_HOLD_THRESHOLDS * vt_ff))
    rx_depth = max(depth_share, depth_hold)
    report.size("rx_series", "depth", rx_depth, "", f"share <= {SHARE_MAX} needs {depth_share}; "
                f"{ANT_PEAK_V} V / (2 Vt {vt_ff:.2f} V at ff_hot) needs {depth_hold}", "rx_series.depth")
    report.size("rx_shunt", "depth", 1, "", "one device, last of the zap path", "rx_shunt.depth")

    # RX widths from the zap
    series_current = drain_current_per_um(zap, ZAP_VGS, RX_SERIES_ZAP_VDS)
    rx_units = units_nearest(ZAP_CURRENT / series_current)
    w_rx = rx_units * UNIT_W
    vds_series = vds_for_current(zap, ZAP_VGS, ZAP_CURRENT / w_rx)
    shunt_current = drain_current_per_um(zap, ZAP_VGS, RX_SHUNT_ZAP_VDS)
    shunt_units = units_nearest(ZAP_CURRENT / shunt_current)
    w_shunt = shunt_units * UNIT_W
    vds_shunt = vds_for_current(zap, ZAP_VGS, ZAP_CURRENT / w_shunt)
    plateau = rx_depth * vds_series + vds_shunt

    # Noise and Idsat rules the zap widths override
    ron_corner, ron_worst = worst({c: ron_w(t, t["vdd"]) for c, t in tables.items()})
    r_rx = series_resistance_for_loss(RX_RON_BUDGET_DB)
    w_rx_noise = units(rx_depth * ron_worst / r_rx) * UNIT_W
    r_rx_chosen = rx_depth * ron_worst / w_rx
    report.conflict("rx_series", "width", [
        (f"noise: Ron {r_rx:.2f} ohm ({RX_RON_BUDGET_DB} dB) at {ron_corner}", f"{w_rx_noise:.0f} um"),
        (f"zap: {ZAP_CURRENT} A at V_GS {ZAP_VGS} V with {RX_SERIES_ZAP_VDS} V a device at {ZAP_CORNER}",
         f"{w_rx:.0f} um")],
        f"{w_rx:.0f} um, Ron {r_rx_chosen:.2f} ohm ({loss_db_series(r_rx_chosen):.2f} dB) at {ron_corner}; "
        "return loss trades width")
    report.size("rx_series", "width per device", w_rx, "um",
                f"zap: {ZAP_CURRENT} A at V_GS {ZAP_VGS} V with {vds_series:.2f} V a device at {ZAP_CORNER}; "
                "return loss trades width")
    report.size("rx_series", "units (w=100 nf=20)", rx_units, "m", "per device", "rx_series.units")
    idsat_corner, idsat_worst = worst(
        {c: drain_current_per_um(t, ZAP_VGS, ZAP_VGS) for c, t in tables.items()}, pick=min)
    w_shunt_idsat = units(ZAP_CURRENT / idsat_worst) * UNIT_W
    c_corner, coff_worst = worst({c: t["off"]["c_ds_ff_per_um"][-1] * 1e-15 for c, t in tables.items()})
    ss = tables[c_corner]
    ground_worst = worst({c: (t["off"]["c_d_vss_ff_per_um"][-1] + t["off"]["c_s_vss_ff_per_um"][-1]) * 1e-15
                          for c, t in tables.items()})[1]
    shunt_off = (coff_worst + ground_worst / 2) * w_shunt
    if w_shunt != w_shunt_idsat:
        report.conflict("rx_shunt", "width", [
            (f"Idsat at V_DS = V_GS = {ZAP_VGS} V ({idsat_corner}, {idsat_worst * 1e3:.3f} mA/um)",
             f"{w_shunt_idsat:.0f} um"),
            (f"zap: {ZAP_CURRENT} A at V_GS {ZAP_VGS} V, V_DS {RX_SHUNT_ZAP_VDS} V at {ZAP_CORNER}",
             f"{w_shunt:.0f} um")],
            f"{w_shunt:.0f} um; the ANT plateau leaves the shunt {RX_SHUNT_ZAP_VDS} V")
    report.size("rx_shunt", "width", w_shunt, "um",
                f"zap: {ZAP_CURRENT} A at V_GS {ZAP_VGS} V with V_DS {vds_shunt:.2f} V at {ZAP_CORNER}; "
                f"{shunt_off * 1e12:.2f} pF off at {c_corner}")
    report.size("rx_shunt", "units (w=100 nf=20)", shunt_units, "m", "", "rx_shunt.units")

    # Zap corner against the worst corner
    series_corner, series_least = worst(
        {c: drain_current_per_um(t, ZAP_VGS, RX_SERIES_ZAP_VDS) for c, t in tables.items()}, pick=min)
    shunt_corner, shunt_least = worst(
        {c: drain_current_per_um(t, ZAP_VGS, RX_SHUNT_ZAP_VDS) for c, t in tables.items()}, pick=min)
    if series_corner != ZAP_CORNER or shunt_corner != ZAP_CORNER:
        corners = series_corner if series_corner == shunt_corner else f"{series_corner}, {shunt_corner}"
        report.conflict("zap", "corner", [
            (f"worst corner ({corners})",
             f"series {units_nearest(ZAP_CURRENT / series_least) * UNIT_W:.0f} um, "
             f"shunt {units_nearest(ZAP_CURRENT / shunt_least) * UNIT_W:.0f} um"),
            (ZAP_CORNER, f"series {w_rx:.0f} um, shunt {w_shunt:.0f} um")],
            f"{ZAP_CORNER}; the ANT plateau at every corner follows, and the esd bench is the judge")

    # ANT plateau of the zap at every corner
    plateau_budget = ANT_MAX_V - ANT_PLATEAU_MARGIN_V
    for corner, table in tables.items():
        each = vds_for_current(table, ZAP_VGS, ZAP_CURRENT / w_rx)
        last = vds_for_current(table, ZAP_VGS, ZAP_CURRENT / w_shunt)
        level = rx_depth * each + last
        if math.isinf(level):
            short = "shunt" if math.isinf(last) else "series devices"
            report.size("zap", f"ANT plateau {corner}", level, "V",
                        f"the {short} cannot carry {ZAP_CURRENT} A at V_GS {ZAP_VGS} V")
            continue
        verdict = "within" if level <= plateau_budget else "OVER"
        report.size("zap", f"ANT plateau {corner}", level, "V",
                    f"{rx_depth} x {each:.2f} V + {last:.2f} V at V_GS {ZAP_VGS} V; {verdict} the "
                    f"{plateau_budget:.1f} V budget ({ANT_MAX_V} V less {ANT_PLATEAU_MARGIN_V} V for edge and wires)")

    # Return-loss inventory in RX mode
    w_tx, txs_depth = TX_SERIES_WIDTH, TX_SERIES_DEPTH
    w_txsh, txsh_depth = TX_SHUNT_WIDTH, TX_SHUNT_DEPTH
    chain = rx_on_chain_c(ss, rx_depth, w_rx)
    inventory = [
        ("ANT and RX pads", 2 * PAD_C),
        (f"off TX series ({txs_depth} x {w_tx:.0f} um)", coff_worst * w_tx / txs_depth + ground_worst * w_tx / 2),
        ("detector at ANT (estimate)", DETECTOR_C_ESTIMATE),
        (f"off RX shunt ({w_shunt:.0f} um)", shunt_off),
        ("on RX series well chain", chain),
    ]
    total = sum(value for _, value in inventory)
    for label, value in inventory:
        report.size("rl", label, value * 1e15, "fF", f"RX mode, {c_corner}")
    verdict = "within" if total <= SHUNT_C_BUDGET else "OVER"
    report.size("rl", "total RX-mode shunt C", total * 1e15, "fF",
                f"{verdict} the {SHUNT_C_BUDGET * 1e15:.0f} fF budget; lumped S11 "
                f"{s11_db_shunt_c(total, F_HIGH):.1f} dB at 1.8 GHz")
    if total > SHUNT_C_BUDGET:
        w_shunt_rl = units((SHUNT_C_BUDGET - total + shunt_off) / (coff_worst + ground_worst / 2)) * UNIT_W
        report.conflict("rx_shunt", "width vs return loss", [
            ("zap", f"{w_shunt:.0f} um"), ("RX-mode shunt C budget", f"<= {max(w_shunt_rl, 0):.0f} um")],
            f"{w_shunt:.0f} um; the zap row cannot be traded, so the return-loss row needs the "
            "well chain and pads trimmed or matching")

    # Return-loss inventory in TX mode
    feed = [mim_capacitance(tt, mim_side(tt, value)) if value > 0 else 0.0 for value in FEED_FORWARD["rx_series"]]
    c_ds_rx = coff_worst * w_rx
    c_node_rx = ground_worst * w_rx
    share_rx = stack_shares([c_ds_rx] * rx_depth, [c_node_rx] * rx_depth, feed)
    rx_input = (c_ds_rx + feed[0]) * share_rx[0] + c_node_rx / 2
    tx_inventory = [("ANT and TX pads", 2 * PAD_C), ("off RX series with C_ff", rx_input),
                    ("detector at ANT (estimate)", DETECTOR_C_ESTIMATE),
                    (f"off TX shunt ({txsh_depth} x {w_txsh:.0f} um)",
                     coff_worst * w_txsh / txsh_depth + ground_worst * w_txsh / 2)]
    for label, value in tx_inventory:
        report.size("rl", label, value * 1e15, "fF", f"TX mode, {c_corner}")
    tx_total = sum(value for _, value in tx_inventory)
    report.size("rl", "total TX-mode shunt C", tx_total * 1e15, "fF",
                f"lumped S11 {s11_db_shunt_c(tx_total, F_HIGH):.1f} dB at 1.8 GHz")

    # Gate resistors
    widths = {"rx_series": (w_rx, rx_depth), "rx_shunt": (w_shunt, 1)}
    cg_off, cg_on, cg_on_least = gate_capacitances(tables)
    g_load = shunt_conductance_for_loss(RX_RESISTOR_LOAD_BUDGET_DB)
    gate = {}
    for block, (width, depth) in widths.items():
        r_float = FLOAT_PRODUCT / (omega * cg_off * width)
        r_charge = ZAP_EDGE * GATE_CHARGE_TAU_PER_EDGE / (cg_on * width)
        options = [(f"w R_G C_g,off >= {FLOAT_PRODUCT:.0f}", f">= {r_float / 1e3:.1f} kohm")]
        rule = r_float
        if block == "rx_series":
            spare = g_load - depth / BODY_RESISTOR[block]
            r_loss = depth / spare if spare > 0 else math.inf
            r_hold = ZAP_PULSE / (cg_on_least * width)
            options += [(f"N/R_G + N/R_B loss <= {RX_RESISTOR_LOAD_BUDGET_DB} dB", f">= {r_loss / 1e3:.1f} kohm"),
                        (f"R_G C_g,on holds the lifted gates through the {ZAP_PULSE * 1e9:.0f} ns zap",
                         f">= {r_hold / 1e3:.1f} kohm")]
            rule = max(rule, r_loss, r_hold)
            reason = "floating, loss and hold rules; the detector charges the gates directly"
        else:
            reason = "as the RX series, set in simulation; the H diode charges its gate directly"
        options.append((f"charge the gate in the {ZAP_EDGE * 1e9:.0f} ns edge", f"<= {r_charge / 1e3:.2f} kohm"))
        chosen = GATE_RESISTOR.get(block, nice(rule))
        report.conflict(block, "R_G", options, f"{chosen / 1e3:.0f} kohm ({reason})")
        report.resistor(tt, block, "R_G", f"{block}.gate_resistor", chosen,
                        f"w R_G C_g,off {omega * chosen * cg_off * width:.0f} at 0.9 GHz; "
                        f"gate tau on {chosen * cg_on * width * 1e9:.0f} ns")
        gate[block] = chosen

    # Body resistors
    for block, (width, _) in widths.items():
        body_resistor(report, tables, block, width)
    loading = rx_depth / gate["rx_series"] + rx_depth / BODY_RESISTOR["rx_series"]
    report.size("rx_series", "R_G and R_B loading", 20 * math.log10(1 + loading * Z0 / 2), "dB",
                f"N/R_G + N/R_B on the RX path; budget {RX_RESISTOR_LOAD_BUDGET_DB} dB")

    # Graded feed-forward capacitors at ff_hot
    feed_forward(report, tables, "rx_series", w_rx, rx_depth)

    # Detector string
    taps = 2 * rx_depth
    best = None
    for device in ff_hot["diode"]["devices"]:
        width = device["w_um"]
        per_diode = diode_voltage(ff_hot, width, THRESHOLD_CURRENT)
        count = math.ceil(THRESHOLD_V / per_diode)
        drop = taps * diode_voltage(zap, width, STRING_ZAP_CURRENT)
        fits = count <= taps
        report.size("detector", f"string option w={width:.0f}", count, "diodes",
                    f"{per_diode:.3f} V at {THRESHOLD_CURRENT * 1e6:.0f} uA ff_hot; "
                    + (f"{taps} drop {drop:.2f} V at {STRING_ZAP_CURRENT * 1e3:.0f} mA {ZAP_CORNER}" if fits
                       else f"more than {taps}, so the taps miss the gate levels"))
        if fits and (best is None or drop < best[2]):
            best = (width, count, drop, per_diode)
    if best is None:
        raise SizingError(f"no tabulated diode reaches the threshold with {taps} in the string")
    width, count, drop, per_diode = best
    report.size("detector", "string length", taps, "diodes",
                f"gate k takes tap 2k-1, whose swing matches its share of the off stack, so twice the RX depth; "
                f"threshold {taps * per_diode:.2f} V > {THRESHOLD_V:.2f} V at ff_hot, "
                f"{THRESHOLD_CURRENT * 1e6:.0f} uA (needs {count})", "detector.string_length")
    report.size("detector", "string device width", width, "um",
                f"least drop at {STRING_ZAP_CURRENT * 1e3:.0f} mA, {ZAP_CORNER}", "detector.string_width")
    report.size("detector", "isolating diodes", rx_depth + 1, "diodes",
                "one a series gate from its tap, one from H to the shunt gate", "detector.isolating_diodes")
    report.size("detector", "isolating diode width", UNIT_W, "um", "one unit each",
                "detector.isolating_width")
    if drop > ANT_MAX_V:
        report.conflict("detector", "string drop", [
            ("threshold", f"{taps} diodes"),
            (f"ANT < {ANT_MAX_V} V at {STRING_ZAP_CURRENT * 1e3:.0f} mA", f"drop {drop:.2f} V")],
            "threshold; the string only triggers and the gates are charged by feed-forward lift")

    # Hold network
    leak = diode_current(ff_hot, width, ANT_PEAK_V / taps)
    c_shunt_gate = cg_on * w_shunt
    c_hold_quiet = HOLD_TAU * HOLD_TAU_MARGIN * leak / H_QUIET_V
    side = report.mim(tt, "detector", "C_H", "detector.hold_capacitor", HOLD_CAPACITOR,
                      f"H feeds only the shunt gate ({c_shunt_gate * 1e12:.2f} pF); tau with H quiet at "
                      f"{leak * 1e9:.0f} nA leak needs >= {c_hold_quiet * 1e12:.1f} pF; "
                      f"{HOLD_CAPACITOR * 1e12:.0f} pF set in simulation", whole=True)
    c_hold = mim_capacitance(tt, side)
    c_gates = cg_on * (rx_depth * w_rx + w_shunt)
    report.size("detector", "charging current", (c_gates + c_hold) * ZAP_VGS / ZAP_EDGE * 1e3, "mA",
                f"({c_gates * 1e12:.1f} pF gates + {c_hold * 1e12:.1f} pF C_H) x {ZAP_VGS} V / "
                f"{ZAP_EDGE * 1e9:.0f} ns")
    r_hold_tau = HOLD_TAU * HOLD_TAU_MARGIN / c_hold
    r_hold_quiet = H_QUIET_V / leak
    options = [(f"R_H C_H >= {HOLD_TAU * HOLD_TAU_MARGIN * 1e6:.1f} us", f">= {r_hold_tau / 1e3:.0f} kohm"),
               (f"H < {H_QUIET_V} V with {leak * 1e9:.0f} nA string leak at {ANT_PEAK_V} V ff_hot",
                f"<= {r_hold_quiet / 1e3:.0f} kohm")]
    if not r_hold_tau <= HOLD_RESISTOR <= r_hold_quiet:
        report.conflict("detector", "R_H", options, f"{HOLD_RESISTOR / 1e3:.0f} kohm, set in simulation")
    length = resistor_length(tt, HOLD_RESISTOR)
    taus = {c: resistance_fit(t, RESISTOR_W, length) * mim_capacitance(t, side, edge=True)
            for c, t in tables.items()}
    tau_corner, tau_least = worst(taus, pick=min)
    report.resistor(tt, "detector", "R_H", "detector.hold_resistor", HOLD_RESISTOR,
                    "; ".join(f"{label} needs {value}" for label, value in options)
                    + f"; tau {tau_least * 1e6:.2f} us at {tau_corner}")

    # Bus ripple from the first cut's off RX gates
    gate_rf = ANT_PEAK_V * rx_depth / 2
    c_bus_ripple = gate_rf / gate["rx_series"] / (omega * BUS_RIPPLE_V)
    c_bus = mim_capacitance(tt, mim_side(tt, BUS_CAPACITOR, whole=True))
    ripple = gate_rf / gate["rx_series"] / (omega * c_bus)
    report.size("seldrv", "bus ripple", ripple * 1e3, "mV",
                f"ripple < {BUS_RIPPLE_V} V from the off RX gates through {gate['rx_series'] / 1e3:.0f} kohm R_G "
                f"at 20 dBm, 0.9 GHz needs >= {c_bus_ripple * 1e12:.2f} pF; {BUS_CAPACITOR * 1e12:.0f} pF drawn")

    # Deep n-well resistors
    r_dnw_leak = (THRESHOLD_V - THRESHOLD_V / taps - DIODE_FORWARD_V - ff_hot["vdd"]) / (
        STRING_DNW_LEAK_FRACTION * THRESHOLD_CURRENT)
    dnw_resistor(report, tables, "rx_series", rx_depth * w_rx / UNIT_W)
    dnw_resistor(report, tables, "rx_shunt", w_shunt / UNIT_W)
    dnw_resistor(report, tables, "detector", taps + rx_depth + 1,
                 (f"a string p-well above VDD leaks < {STRING_DNW_LEAK_FRACTION:.0%} of the threshold current",
                  r_dnw_leak))
    return {"plateau": plateau}


def rx_on_chain_c(table, depth, width):
    """Series chain channel -> p-well -> deep n-well -> substrate of the on RX stack in one deep n-well."""
    unit = table["unit"]
    wells = table["wells"]
    count = depth * width / UNIT_W
    junction = (table["junction"]["c_db_ff_per_um"] + table["junction"]["c_sb_ff_per_um"]) * depth * width
    pwell_area = unit["pwell_area_um2"] * count
    pw = (wells["pw2dn"]["reverse"]["ff_per_um2"] * pwell_area
          + wells["pw2dn"]["reverse"]["ff_per_um"] * unit["pwell_perimeter_um"] * count)
    dnw_area = unit["dnw_area_um2"] * count
    ps = (wells["ps2dn"]["reverse"]["ff_per_um2"] * dnw_area
          + wells["ps2dn"]["reverse"]["ff_per_um"] * 4 * math.sqrt(dnw_area))
    return 1e-15 / (1 / junction + 1 / pw + 1 / ps)


def nice(value):
    """Round up to 1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8 times a power of ten."""
    steps = [1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10]
    decade = 10 ** math.floor(math.log10(value))
    return next(step * decade for step in steps if step * decade >= value * (1 - 1e-9))


def nice_down(value):
    """Round down to 1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8 times a power of ten."""
    steps = [1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10]
    decade = 10 ** math.floor(math.log10(value))
    return max(step * decade for step in steps if step * decade <= value * (1 + 1e-9))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the first-cut sizes from tables/kit_*.json.")
    parser.add_argument("--tables", default=str(ROOT / "tables"))
    parser.add_argument("--json", action="store_true",
                        help="print the rows as JSON on stdout, progress on stderr")
    args = parser.parse_args(argv)
    stream = sys.stderr if args.json else sys.stdout
    log(f"reading {args.tables}", stream)
    tables = load_tables(args.tables)
    log("sizing", stream)
    report = size(tables)
    if args.json:
        print(json.dumps(report.json(args.tables), indent=1))
        log(f"{sum(1 for row in report.rows if row['key'])} netlist sizes in {len(report.rows)} rows", stream)
    else:
        report.print()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SizingError as error:
        log(f"failed: {error}", sys.stderr)
        sys.exit(1)
