# Netlist sizes against the sizing script

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# The RX core (ip/rx_core.spice, ip/detector.spice) is sized with tools/bound.py and the esd bench, not here
CELLS = ["tx_series", "tx_shunt", "seldrv"]
SWITCHES = ["tx_series", "tx_shunt"]
RX_CORE = ("rx_core.spice", "detector.spice")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SIZED = {NFET, PFET, RESISTOR, MIM}
TOLERANCE = {"kohm": 0.02, "fF": 0.02}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


def log(message):
    print(f"netlist sizes: {message}", flush=True)


# SPICE reading

def number(text):
    """Value of a SPICE number with an optional scale suffix (10f, 1.5k, 2meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2)
    for name in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(name):
            return value * SUFFIXES[name]
    return value


class Instance:
    def __init__(self, cell, name, nodes, model, params):
        self.cell, self.name, self.nodes, self.model, self.params = cell, name, nodes, model, params

    def get(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise ValueError(f"{self.cell} {self.name}: no {key}")
            return default
        return number(self.params[key])

    @property
    def label(self):
        return f"{self.cell}.{self.name}"


class Cell:
    def __init__(self, name, ports, path):
        self.name, self.ports, self.path, self.instances, self.wires = name, ports, path, [], []

    def net(self, node):
        """Node name after merging nodes joined by plain wire resistors."""
        merged = {node}
        while True:
            grown = merged | {b for a, b in self.wires if a in merged} | {a for a, b in self.wires if b in merged}
            if grown == merged:
                return min(merged)
            merged = grown

    def of(self, model):
        return [instance for instance in self.instances if instance.model == model]

    def on(self, model, node):
        """Instances of a two-terminal kit model (resistor or MIM) with a terminal on node."""
        net = self.net(node)
        return [instance for instance in self.of(model) if net in {self.net(n) for n in instance.nodes[:2]}]


def read_cells(folder):
    """Read every .subckt of folder/*.spice: instance lines, m counts and parameters.

    A file may hold several subcircuits. Instances of models outside SIZED (kit spirals, wells,
    other subcircuits) are read but never sized.
    """
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().lower().splitlines():
            text = raw.split(";")[0].split(" $ ")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            elif text.strip() and not text.lstrip().startswith("*"):
                lines.append(text.strip())
        cell = None
        for line in lines:
            line = re.sub(r"\s*=\s*", "=", line)
            tokens = line.split()
            if tokens[0] == ".subckt":
                cell = Cell(tokens[1], tokens[2:], path)
                cells[cell.name] = cell
            elif tokens[0] == ".ends":
                cell = None
            elif cell is not None and tokens[0].startswith("r") and len(tokens) >= 4:
                cell.wires.append((tokens[1], tokens[2]))
            elif cell is not None and tokens[0].startswith("x"):
                positional = [token for token in tokens[1:] if "=" not in token]
                params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
                cell.instances.append(Instance(cell.name, tokens[0], positional[:-1], positional[-1], params))
    return cells


def kit_units():
    table = json.loads((ROOT / "tables" / "kit_tt.json").read_text())
    return table["res_high_po"]["sheet_ohm_sq"], table["cap_mim_m3_1"]["ff_per_um2"]


def kit_fits():
    """res_high_po fit at tt by drawn width: (end ohm, ohm per um)."""
    table = json.loads((ROOT / "tables" / "kit_tt.json").read_text())
    return {entry["w_um"]: (entry["end_ohm"], entry["ohm_per_um"]) for entry in table["res_high_po"]["widths"]}


def kohm(instance, sheet):
    return sheet * instance.get("l") / instance.get("w") / instance.get("m", 1) / 1e3


def kohm_fit(instance, fits):
    """Resistance by the kit fit at the drawn width, ends included; a string if no fit has that width."""
    drawn = instance.get("w")
    for fit_width, (end, per_um) in fits.items():
        if abs(fit_width - drawn) < 1e-6:
            return (end + per_um * instance.get("l")) / instance.get("m", 1) / 1e3
    return f"w={drawn:g} has no fit"


def femtofarads(instance, area):
    return area * instance.get("w") * instance.get("l") * instance.get("m", 1)


def width(instance):
    return instance.get("w") * instance.get("m", 1)


# Sizes in a netlist, by the script's keys

def switch_sizes(cell, sheet, area):
    devices = cell.of(NFET)
    sizes = {f"{cell.name}.depth": [("switch transistors", len(devices), devices)],
             f"{cell.name}.units": [], f"{cell.name}.gate_resistor": [], f"{cell.name}.body_resistor": [],
             f"{cell.name}.dnw_resistor": [(r.name, kohm(r, sheet), [r]) for r in cell.on(RESISTOR, "vdd")]}
    for k, device in enumerate(devices, start=1):
        drain, gate, source, body = device.nodes[:4]
        sizes[f"{cell.name}.units"].append((f"{device.name} m", int(device.get("m", 1)), [device]))
        for key, node in (("gate_resistor", gate), ("body_resistor", body)):
            resistors = cell.on(RESISTOR, node)
            value = kohm(resistors[0], sheet) if len(resistors) == 1 else f"{len(resistors)} resistors"
            sizes[f"{cell.name}.{key}"].append((f"{device.name} on {node}", value, resistors))
        across = {cell.net(drain), cell.net(source)}
        feed = [c for c in cell.of(MIM) if {cell.net(node) for node in c.nodes[:2]} == across]
        sizes[f"{cell.name}.feed_forward_{k}"] = [
            (f"across {device.name} ({drain}, {source})", sum(femtofarads(c, area) for c in feed), feed)]
    return sizes


def seldrv_sizes(cell, sheet, area):
    source = cell.ports[0]
    first = [d for d in cell.of(NFET) + cell.of(PFET) if cell.net(d.nodes[1]) == cell.net(source)]
    second = [d for d in cell.of(NFET) + cell.of(PFET) if d not in first]
    sizes = {"seldrv.select_resistor": [(r.name, kohm(r, sheet), [r]) for r in cell.of(RESISTOR)],
             "seldrv.bus_capacitor": [(c.name, femtofarads(c, area), [c]) for c in cell.of(MIM)]}
    for stage, devices in (("input", first), ("output", second)):
        for kind, model in (("n", NFET), ("p", PFET)):
            sizes[f"seldrv.{stage}_{kind}_width"] = [(d.name, width(d), [d]) for d in devices
                                                     if d.model == model]
    return sizes


def netlist_sizes(folder):
    cells = read_cells(folder)
    missing = [name for name in CELLS if name not in cells]
    if missing:
        raise AssertionError(f"{folder}: no .subckt {', '.join(missing)}")
    sheet, area = kit_units()
    sizes = {}
    for name in SWITCHES:
        sizes.update(switch_sizes(cells[name], sheet, area))
    sizes.update(seldrv_sizes(cells["seldrv"], sheet, area))
    return cells, sizes


# The script's sizes

def script_sizes():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sizing.py"), "--json",
                             "--tables", str(ROOT / "tables")], capture_output=True, text=True, timeout=120)
    for line in result.stderr.splitlines():
        log(line)
    if result.returncode != 0:
        raise AssertionError(f"tools/sizing.py failed: {result.stderr.strip()}")
    report = json.loads(result.stdout)
    return report["unit"], {row["key"]: row for row in report["rows"] if row["key"]}, report["rows"]


def agrees(expected, value, unit):
    if isinstance(value, str):
        return False
    if unit in TOLERANCE:
        if expected == 0:
            return value == 0
        return abs(value - expected) <= TOLERANCE[unit] * abs(expected)
    return abs(value - expected) <= 1e-9


def compare(folder):
    """Compare every netlist size with the script's; return the mismatches and the unchecked devices."""
    unit, rows, _ = script_sizes()
    cells, sizes = netlist_sizes(folder)
    fits = kit_fits()
    mismatches, checked = [], set()

    # Check the unit device of every switch transistor
    for name in SWITCHES:
        for device in cells[name].of(NFET):
            for param, expected in (("w", unit["w_um"]), ("nf", unit["nf"]), ("l", unit["l_um"])):
                value = device.get(param)
                ok = abs(value - expected) <= 1e-9
                log(f"{device.label} {param}: netlist {value:g}, unit {expected:g}: {'ok' if ok else 'MISMATCH'}")
                if not ok:
                    mismatches.append(f"{name}.unit {device.name} {param}: netlist {value:g}, unit {expected:g}")

    # Check each size the script prints
    for key in sorted(set(rows) | set(sizes)):
        if key not in sizes:
            mismatches.append(f"{key}: printed by the script but not found in the netlists")
            continue
        if key not in rows:
            # A stack without feed-forward capacitors has no rows for them
            if all(value == 0 and not instances for _, value, instances in sizes[key]):
                continue
            mismatches.append(f"{key}: in the netlists but not printed by the script")
            continue
        row = rows[key]
        if not sizes[key]:
            mismatches.append(f"{key}: no device found in the netlist")
        for label, value, instances in sizes[key]:
            checked.update(instance.label for instance in instances)
            # Measure a resistor the script drew to the fit by the same fit
            if row.get("fit_w_um") and len(instances) == 1 and not isinstance(value, str):
                value = kohm_fit(instances[0], fits)
            ok = agrees(row["value"], value, row["unit"])
            shown = value if isinstance(value, str) else f"{value:.4g}"
            log(f"{key} {label}: netlist {shown} {row['unit']}, script {row['value']:.4g}: "
                f"{'ok' if ok else 'MISMATCH'}")
            if not ok:
                mismatches.append(f"{key} {label}: netlist {shown}, script {row['value']:.4g} {row['unit']}")
    unchecked = [instance.label for name in CELLS for instance in cells[name].instances
                 if instance.model in SIZED and instance.label not in checked]
    return mismatches, unchecked


# Tests

def test_netlists_carry_the_script_sizes():
    mismatches, _ = compare(ROOT / "ip")
    assert not mismatches, "\n".join(mismatches)


def test_every_sized_device_is_checked():
    _, unchecked = compare(ROOT / "ip")
    assert not unchecked, f"not sized by tools/sizing.py: {', '.join(unchecked)}"


def change(folder, cell, pick, param, scale):
    """Scale one parameter of the first instance that pick selects in the file that holds cell."""
    found = read_cells(folder)[cell]
    path = found.path
    instance = next(i for i in found.instances if pick(i))
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        if line.lower().split()[:1] == [instance.name]:
            old = instance.params.get(param, "1")
            new = f"{number(old) * scale:g}" if scale != "+1" else f"{int(number(old)) + 1}"
            if param in instance.params:
                lines[index] = re.sub(rf"\b{param}={re.escape(old)}(?=\s|$)", f"{param}={new}", line, flags=re.I)
            else:
                lines[index] = f"{line} {param}={new}"
            path.write_text("\n".join(lines) + "\n")
            return
    raise AssertionError(f"{cell}: {instance.name} not found")


CHANGES = [
    ("tx_series", lambda i: i.model == NFET, "m", "+1", "tx_series.units"),
    ("tx_shunt", lambda i: i.model == NFET, "m", "+1", "tx_shunt.units"),
    ("tx_series", lambda i: i.model == RESISTOR and "vdd" not in i.nodes, "l", 1.05, "tx_series.gate_resistor"),
    ("tx_shunt", lambda i: i.model == RESISTOR and "vdd" in i.nodes, "l", 1.05, "tx_shunt.dnw_resistor"),
    ("tx_shunt", lambda i: i.model == MIM, "w", 1.05, "tx_shunt.feed_forward_1"),
    ("seldrv", lambda i: i.model == MIM, "l", 1.05, "seldrv.bus_capacitor"),
    ("seldrv", lambda i: i.model == NFET, "m", "+1", "seldrv.input_n_width"),
    ("seldrv", lambda i: i.model == RESISTOR, "l", 0.95, "seldrv.select_resistor"),
    ("seldrv", lambda i: i.model == PFET, "w", 1.5, "seldrv.input_p_width"),
]


@pytest.mark.parametrize("cell, pick, param, scale, key", CHANGES, ids=[f"{c[4]}-{c[2]}" for c in CHANGES])
def test_a_changed_netlist_value_fails(tmp_path, cell, pick, param, scale, key):
    for path in (ROOT / "ip").glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    change(tmp_path, cell, pick, param, scale)
    log(f"changed {param} of the first pick in {cell}")
    mismatches, _ = compare(tmp_path)
    assert any(line.startswith(key) for line in mismatches), mismatches


def test_reader_known_answers(tmp_path):
    (tmp_path / "cell.spice").write_text(
        "* cell\n.subckt cell A B VDD VSS\n"
        "xr A B VSS sky130_fd_pr__res_high_po w=0.35\n+ l=70 ; split line\n"
        "XC A VSS sky130_fd_pr__cap_mim_m3_1 W = 10 L=5 m=2\n"
        "cw A VSS 10f\nrw B C 0.07\n.ends cell\n")
    cell = read_cells(tmp_path)["cell"]
    resistor, mim = cell.instances
    assert cell.ports == ["a", "b", "vdd", "vss"]
    assert kohm(resistor, 350.0) == pytest.approx(70.0)
    assert femtofarads(mim, 2.0) == pytest.approx(200.0)
    assert [i.name for i in cell.on(RESISTOR, "b")] == ["xr"]
    assert cell.net("c") == cell.net("b") != cell.net("a")
    assert number("10f") == pytest.approx(1e-14)
    assert number("1.5Meg") == pytest.approx(1.5e6)
    assert number("2m") == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        number("ten")


def test_reader_takes_several_cells_a_file(tmp_path):
    (tmp_path / "pair.spice").write_text(
        "* pair\n.subckt first A VSS\nxspiral A cold centre VSS sky130_fd_pr__ind_05_125\n"
        "xr cold VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10\n.ends first\n\n"
        ".subckt second A B VSS\nxinner A VSS first\nxc A B sky130_fd_pr__cap_mim_m3_1 w=2 l=3\n.ends second\n")
    cells = read_cells(tmp_path)
    assert sorted(cells) == ["first", "second"]
    assert all(cell.path == tmp_path / "pair.spice" for cell in cells.values())
    spiral, resistor = cells["first"].instances
    assert spiral.model == "sky130_fd_pr__ind_05_125" and spiral.model not in SIZED
    assert cells["first"].of(RESISTOR) == [resistor]
    assert [i.model for i in cells["second"].instances] == ["first", MIM]


def test_fit_known_answers(tmp_path):
    (tmp_path / "cell.spice").write_text(
        "* cell\n.subckt cell A B\nxa A B B sky130_fd_pr__res_high_po w=1.41 l=3.5\n"
        "xb A B B sky130_fd_pr__res_high_po w=1.41 l=3.5 m=2\nxc A B B sky130_fd_pr__res_high_po w=0.69 l=3.5\n"
        ".ends cell\n")
    first, second, third = read_cells(tmp_path)["cell"].instances
    fits = {0.35: (1000.0, 1000.0), 1.41: (300.0, 200.0)}
    assert kohm_fit(first, fits) == pytest.approx(1.0)
    assert kohm_fit(second, fits) == pytest.approx(0.5)
    assert isinstance(kohm_fit(third, fits), str)
    assert not agrees(1.0, kohm_fit(third, fits), "kohm")


def test_script_no_longer_sizes_the_rx_core():
    _, _, rows = script_sizes()
    core = sorted(name for name, cell in read_cells(ROOT / "ip").items()
                  if cell.path.name in RX_CORE)
    log(f"cells of {' and '.join(RX_CORE)}: {', '.join(core)}")
    assert {"rx_series", "rx_shunt", "detector"} <= set(core)
    claimed = [row["key"] for row in rows if row["key"] and row["key"].split(".")[0] in core]
    assert not claimed, f"tools/sizing.py still sizes {', '.join(claimed)}"
    history = [row for row in rows if row["kind"].startswith("history")]
    assert history and all(row["key"] is None for row in history)
    assert all(row["kind"].startswith("history") for row in rows if row["block"] in core)


def test_agreement_bounds():
    assert agrees(50.0, 50.9, "kohm")
    assert not agrees(50.0, 51.1, "kohm")
    assert not agrees(0.0, 1.0, "fF")
    assert agrees(15, 15, "m")
    assert not agrees(15, 16, "m")
    assert not agrees(100.0, "2 resistors", "kohm")


if __name__ == "__main__":
    found, missed = compare(ROOT / "ip")
    for line in found:
        log(f"MISMATCH {line}")
    for label in missed:
        log(f"not sized by tools/sizing.py: {label}")
    log("pass" if not found and not missed else "fail")
    sys.exit(1 if found or missed else 0)
