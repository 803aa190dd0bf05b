"""Known answers for the extracted RX core netlist."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


extracted = load("extracted")
netlist = extracted.netlist
NFET = "sky130_fd_pr__nfet_01v8"


def log(message):
    print(f"extracted: {message}", flush=True)


def core():
    spec = importlib.util.spec_from_file_location("layout_cases", ROOT / "tests" / "test_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return netlist.read(module.CORE)


def fingers(count, drain, gate, source, body, start, swap=True):
    """Magic's fingers of one device; every other one has drain and source swapped."""
    lines = []
    for i in range(count):
        d, s = (source, drain) if swap and i % 2 else (drain, source)
        lines.append(f"X{start + i} {d} {gate} {s} {body} {NFET} ad=0.7 pd=5.3 as=0.8 ps=5.5 "
                     f"w=5 l=0.15")
    return lines


def magic(drop=(), extra=()):
    """A Magic netlist of the small core of the layout tests, one line a finger."""
    lines = [".subckt rx_core ANT RX G GS Z VDD VSS"]
    lines += fingers(60, "ANT", "f1", "xs_n1", "xs_b1", 0)
    lines += fingers(16, "xs_n1", "f2", "RX", "xs_b2", 100)
    lines += fingers(2, "RX", "GS", "VSS", "xh_b1", 200)
    lines += fingers(1, "ANT", "ANT", "xd_t1", "xd_t1", 300)
    lines += [
        # Gate resistor in two segments, threshold resistor in three
        "X400 G a_10_20# Z sky130_fd_pr__res_high_po_0p35 l=40.25",
        "X401 a_10_20# f1 Z sky130_fd_pr__res_high_po_0p35 l=40.25",
        "X402 xd_k1 f1 Z sky130_fd_pr__res_high_po_1p41 l=2.5",
        "X403 VDD a_30_40# VSS sky130_fd_pr__res_high_po_0p35 l=333",
        "X404 a_30_40# a_50_60# VSS sky130_fd_pr__res_high_po_0p35 l=333",
        "X405 Z a_50_60# VSS sky130_fd_pr__res_high_po_0p35 l=334",
        "X500 ANT xd_k1 sky130_fd_pr__cap_mim_m3_1 l=30 w=20",
        # Well junctions as Magic counts them, 120 aF/um^2
        "C0 xs_b1 Z 12f",
        "C1 Z xs_b2 24f",
        "C2 VSS Z 108f",
        "C3 xh_b1 xh_dnw 6f",
        "C4 xd_t1 Z 2.4f $ a comment",
        # Wiring
        "C5 ANT VSS 5.5f",
        "C6 a_30_40# ANT 0.2f",
        "C7 f1 f2 0",
    ]
    lines = [l for l in lines if not any(l.startswith(d + " ") for d in drop)]
    return "\n".join(lines + list(extra) + [".ends"]) + "\n"


def test_known_core():
    text = extracted.extracted(magic(), core(), "small.spice")
    lines = text.splitlines()
    log(f"{len(lines)} lines written")
    # Fingers merge into one instance with m, oriented as in the schematic
    assert f"xm1 ANT f1 xs_n1 xs_b1 {NFET} w=5 l=0.15 ad=0.75 as=0.75 pd=5.4 ps=5.4 m=60" in lines
    assert any(l.startswith("xm2 xs_n1 f2 RX xs_b2") and l.endswith("m=16") for l in lines)
    # Segments: the first keeps the name, joints take the resistor's
    assert (f"xrdnw VDD xd_xrdnw_joint1 VSS sky130_fd_pr__res_high_po w=0.35 l=333") in lines
    assert any(l.startswith("xrdnw_segment3 xd_xrdnw_joint2 Z VSS") for l in lines)
    assert "xrk1 xd_k1 f1 Z sky130_fd_pr__res_high_po w=1.41 l=2.5" in lines
    # Diodes take Magic's area; a well twice as large keeps its shape
    assert "xpw1 xs_b1 Z sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40" in lines
    perimeter = 40 * math.sqrt(2)
    assert (f"xpw2 xs_b2 Z sky130_fd_pr__model__parasitic__diode_pw2dn area=200 "
            f"perim={perimeter:.4g}") in lines
    assert "xsub VSS Z sky130_fd_pr__model__parasitic__diode_ps2dn area=900 perim=120" in lines
    # Wiring stays, well capacitance and empty capacitors go
    caps = [l for l in lines if l.startswith("cwire")]
    log(f"wiring: {caps}")
    assert len(caps) == 2
    assert "cwire1 xd_xrdnw_joint1 ANT 0.2f" in lines
    # Instance paths stay those of the schematic
    assert any(l.startswith("xs ") and l.endswith(" rx_series_extracted") for l in lines)
    assert ".subckt detector_extracted" in text


def test_unequal_wells_in_both_orders():
    # The same pair of nets shared by two diodes splits in the schematic's proportion
    for first, second in (("1.0", "3.0"), ("3.0", "1.0")):
        text = magic().replace("C4 xd_t1 Z 2.4f", f"C4 xd_t1 Z {first}f\nC8 Z xd_t1 {second}f")
        lines = extracted.extracted(text, core(), "small.spice").splitlines()
        diode = next(l for l in lines if l.startswith("xws1 "))
        log(f"C {first} + {second} fF: {diode}")
        assert "area=33.33 " in diode


@pytest.mark.parametrize("drop, extra, why", [
    (["X100", "X101"], [], "drawn width 70 um, schematic 80"),
    ([f"X{100 + i}" for i in range(16)], [], "not drawn"),
    (["C3"], [], "no capacitance"),
    ([], ["X600 ANT weird# VSS sky130_fd_pr__res_high_po_0p35 l=3"], "no named end|joins 1"),
    ([], ["X601 ANT f1 xs_n1 xs_b1 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5"], "no kind"),
    ([], ["R1 ANT VSS 3"], "not understood"),
    ([], ["C9 ANT 5f"], "not understood"),
    ([], ["X602 nowhere f1 Z sky130_fd_pr__res_high_po_1p41 l=2"], "no schematic net"),
])
def test_garbled_extraction_fails(drop, extra, why):
    log(f"drop {drop[:2]}, add {extra}")
    with pytest.raises(extracted.ExtractionError, match=why):
        extracted.extracted(magic(drop, extra), core(), "small.spice")


def test_empty_extraction_fails():
    with pytest.raises(extracted.ExtractionError, match="no subcircuit"):
        extracted.extracted("* nothing\n", core(), "small.spice")


def test_mims_match_by_kind_and_plates():
    devices, _, _ = netlist.flatten(netlist.read(
        core_text().replace("xck1 ANT k1 sky130_fd_pr__cap_mim_m3_1 w=20 l=30",
                            "xck1 ANT k1 sky130_fd_pr__cap_mim_m3_1 w=20 l=30\n"
                            "xck1s k1 ANT sky130_fd_pr__cap_mim_m3_2 w=20 l=30")))
    mims = [d for d in devices if d.model in (netlist.MIM, netlist.MIM2)]
    for d in mims:
        d.nets = [extracted.label(n) for n in d.nets]
    parts = [extracted.Part("X1", ["xd_k1", "ANT"], netlist.MIM2, {"w": "20", "l": "30"}),
             extracted.Part("X2", ["ANT", "xd_k1"], netlist.MIM, {"w": "20", "l": "30"})]
    lines = extracted.match_mims(parts, mims, lambda n: n)
    log(f"MIMs: {lines}")
    assert lines["xd.xck1s"].startswith("xck1s xd_k1 ANT sky130_fd_pr__cap_mim_m3_2")
    assert lines["xd.xck1"].startswith("xck1 ANT xd_k1 sky130_fd_pr__cap_mim_m3_1")
    # The upper half drawn with its plates the other way round has no schematic twin
    parts[0].nodes = ["ANT", "xd_k1"]
    with pytest.raises(extracted.ExtractionError, match="no schematic MIM"):
        extracted.match_mims(parts[:1], mims, lambda n: n)


def core_text():
    spec = importlib.util.spec_from_file_location("layout_cases", ROOT / "tests" / "test_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CORE
