"""Known answers for the antenna capacitance print."""

import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "antenna_cap", Path(__file__).resolve().parents[1] / "tools" / "antenna_cap.py")
cap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cap)


def one_capacitor(path, farads=1.1e-12):
    """An ASCII raw file of ANT driven by 1 V through 50 ohm into one capacitor, 0.5 to 3 GHz."""
    lines = ["Title: one capacitor at ANT with the pad", "Date: test case", "Plotname: AC Analysis",
             "Flags: complex", "No. Variables: 2", "No. Points: 26", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tv(ant)\tvoltage", "Values:"]
    for index in range(26):
        frequency = 0.5e9 + 0.1e9 * index
        ant = 1 / (1 + 2j * math.pi * frequency * 50 * farads)
        lines += [f" {index}\t{frequency:.10e},0.0000000000e+00", f"\t{ant.real:.10e},{ant.imag:.10e}", ""]
    path.write_text("\n".join(lines) + "\n")


def folder_of(tmp_path, name):
    """A run folder whose RX and TX mode runs are one 1 pF capacitor with the 100 fF pad."""
    folder = tmp_path / name
    folder.mkdir()
    for mode in ("rx", "tx"):
        one_capacitor(folder / f"sp_{mode}_ant.raw")
    return folder


def test_known_capacitor_gives_its_value(tmp_path):
    values = cap.folder_capacitances(folder_of(tmp_path, "one"))
    for (mode, band), value in values.items():
        print(f"antenna cap: {mode} {band / 1e9:.1f} GHz {value * 1e12:.4f} pF", flush=True)
        # 1.1 pF at the port less the 100 fF pad
        assert value == pytest.approx(1.0e-12, rel=0.01)


def test_inductive_port_reads_negative():
    # S11 of 5 nH to ground at 1.8 GHz
    w = 2 * 3.141592653589793 * 1.8e9
    z = 1j * w * 5e-9
    s11 = (z - 50) / (z + 50)
    value = cap.capacitance(s11, 1.8e9, pad=0.0)
    assert value == pytest.approx(-1 / (w * w * 5e-9), rel=1e-6)


def test_missing_raw_fails(tmp_path, monkeypatch):
    folder = folder_of(tmp_path, "one")
    (folder / "sp_tx_ant.raw").unlink()
    monkeypatch.setattr("sys.argv", ["antenna_cap", "--schematic", str(folder), "--drawn",
                                     str(folder)])
    with pytest.raises(SystemExit, match="sp_tx_ant.raw"):
        cap.main()


def test_garbled_raw_fails(tmp_path):
    folder = folder_of(tmp_path, "one")
    text = (folder / "sp_rx_ant.raw").read_text().splitlines()
    (folder / "sp_rx_ant.raw").write_text("\n".join(text[:14]) + "\n")
    with pytest.raises(cap.raw.RawError):
        cap.folder_capacitances(folder)
