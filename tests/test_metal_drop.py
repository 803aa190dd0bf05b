"""Known answers for the metal drop script's netlist rewrite."""

import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "metal_drop", Path(__file__).resolve().parents[1] / "tools" / "metal_drop.py")
metal = importlib.util.module_from_spec(spec)
spec.loader.exec_module(metal)

NETLIST = """.subckt rx_core ANT RX VSS
X0 ANT g n1 b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
xm1 n1 g RX b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=500
xpw1 b ZDNW sky130_fd_pr__model__parasitic__diode_pw2dn area=2472 perim=214
R5 RX VSS 0.2
.ends
"""


def test_transistors_become_their_on_resistance():
    text, count = metal.linear(NETLIST)
    lines = text.splitlines()
    print(f"metal drop: {count} transistors rewritten", flush=True)
    assert count == 2
    # One 5 um finger is 200 ohm; 500 of them are 0.4 ohm, drain to source
    assert "rX0 ANT n1 200" in lines
    assert "rxm1 n1 RX 0.4" in lines
    assert not any("diode_pw2dn" in line for line in lines)
    assert "R5 RX VSS 0.2" in lines


def test_no_transistors_fails():
    with pytest.raises(SystemExit, match="no transistors"):
        metal.linear(".subckt x a b\nR1 a b 1\n.ends\n")
