# Kit table measurement tests

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import kit_tables  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


# Parse wrdata files

def test_read_wrdata_complex_and_real(tmp_path):
    path = write(tmp_path / "a.txt", " frequency i(va) i(va) v(b)\n 1e9 0 -2e-3 0.5\n 2e9 1e-6 -4e-3 0.25\n")
    vectors = kit_tables.read_wrdata(path)
    assert vectors["i(va)"][1] == pytest.approx(1e-6 - 4e-3j)
    assert vectors["v(b)"].tolist() == [0.5, 0.25]


@pytest.mark.parametrize("text", ["", " frequency i(va)\n", " x y\n 1 2\n 3\n", " x y\n 1 nan\n",
                                  " x y\n 1 abc\n"])
def test_read_wrdata_garbled_raises(tmp_path, text):
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(write(tmp_path / "bad.txt", text))


def test_read_wrdata_missing_raises(tmp_path):
    with pytest.raises(kit_tables.TableError):
        kit_tables.read_wrdata(tmp_path / "none.txt")


# Known answers

def test_capacitances_of_pi_network():
    # Pi network: 1 pF between ports, 2 pF and 3 pF to ground
    frequency = np.array([1e9])
    omega = 2 * np.pi * frequency[0]
    y = 1j * omega * np.array([[[3e-12, -1e-12], [-1e-12, 4e-12]]])
    between = kit_tables.capacitances(y, frequency)[0, 0, 1]
    ground = kit_tables.capacitances_to_ground(y, frequency)[0]
    assert between == pytest.approx(1e-12)
    assert ground[0] == pytest.approx(2e-12)
    assert ground[1] == pytest.approx(3e-12)


def test_admittance_sign_from_source_currents():
    # ngspice reports current into the source's positive pin, so a 1 pF load reads -jwC
    frequency = np.array([1e9])
    current = -1j * 2 * np.pi * 1e9 * 1e-12
    responses = {"a": {"frequency": frequency, "i(va)": np.array([current])}}
    y = kit_tables.admittance_matrix(responses, ["a"])
    assert kit_tables.capacitances(y, frequency)[0, 0, 0] == pytest.approx(1e-12)


def test_on_resistance_and_sign():
    assert kit_tables.on_resistance(0.01, np.array([1e-3, 2e-3])).tolist() == pytest.approx([10.0, 5.0])
    with pytest.raises(kit_tables.TableError):
        kit_tables.on_resistance(0.01, np.array([1e-3, -1e-3]))


def test_gm_over_id_of_exponential():
    vgs = np.linspace(0.1, 0.3, 41)
    current = 1e-9 * np.exp(vgs / 0.04)
    assert kit_tables.gm_over_id(vgs, current) == pytest.approx(np.full(41, 25.0), rel=1e-6)


def test_threshold_of_square_law_linear_region():
    vgs = np.linspace(0, 2, 2001)
    vds = 0.01
    current = np.clip(1e-3 * (vgs - 0.5 - vds / 2) * vds, 1e-15, None)
    assert kit_tables.threshold_voltage(vgs, current, vds) == pytest.approx(0.5, abs=2e-3)


def test_area_perimeter_split():
    area, perimeter = kit_tables.area_perimeter(1.0 * 100 + 0.5 * 40, (100, 40), 1.0 * 10 + 0.5 * 80, (10, 80))
    assert (area, perimeter) == pytest.approx((1.0, 0.5))
    with pytest.raises(kit_tables.TableError):
        kit_tables.area_perimeter(1, (1, 2), 2, (2, 4))


def test_voltage_at_current_log_axis_and_range():
    current = np.logspace(-9, -2, 8)
    voltage = np.arange(8) * 0.1
    assert kit_tables.voltage_at_current(current, voltage, [1e-6])[0] == pytest.approx(0.3)
    assert kit_tables.voltage_at_current(current, voltage, [10 ** -5.5])[0] == pytest.approx(0.35)
    with pytest.raises(kit_tables.TableError):
        kit_tables.voltage_at_current(current, voltage, [1e-1])


def test_shared_diffusion_even_fingers():
    geometry = kit_tables.shared_diffusion(100, 20, 0.29)
    assert geometry["ad"] == pytest.approx(10 * 5 * 0.29)
    assert geometry["as"] == pytest.approx(11 * 5 * 0.29)
    assert geometry["pd"] == pytest.approx(10 * 0.58)
    assert geometry["ps"] == pytest.approx(9 * 0.58 + 2 * 5.58)


# Plain resistor and capacitor deck through ngspice

def test_plain_rc_deck_through_ngspice(tmp_path):
    deck = """* plain rc
c1 a b 1p
c2 a 0 2p
c3 b 0 3p
r1 d 0 100
vd d 0 dc 0.01
va a 0 dc 0 ac 0
vb b 0 dc 0 ac 0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata dc.txt i(vd)
alter va acmag=1
ac lin 3 0.9e9 1.8e9
wrdata ya.txt i(va) i(vb)
alter va acmag=0
alter vb acmag=1
ac lin 3 0.9e9 1.8e9
wrdata yb.txt i(va) i(vb)
.endc
.end
"""
    folder = kit_tables.run_deck(deck, tmp_path / "rc")
    current = -kit_tables.read_wrdata(folder / "dc.txt")["i(vd)"]
    assert kit_tables.on_resistance(0.01, current)[0] == pytest.approx(100.0, rel=1e-6)
    responses = {"a": kit_tables.read_wrdata(folder / "ya.txt"), "b": kit_tables.read_wrdata(folder / "yb.txt")}
    frequency = responses["a"]["frequency"].real
    y = kit_tables.admittance_matrix(responses, ["a", "b"])
    assert kit_tables.capacitances(y, frequency)[-1, 0, 1] == pytest.approx(1e-12, rel=1e-6)
    assert kit_tables.capacitances_to_ground(y, frequency)[-1].tolist() == pytest.approx([2e-12, 3e-12], rel=1e-6)


def test_failing_deck_raises(tmp_path):
    with pytest.raises(kit_tables.TableError):
        kit_tables.run_deck("* broken\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path / "broken")
