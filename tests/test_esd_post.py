"""Known answers for the zap figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import netlist, raw

spec = importlib.util.spec_from_file_location(
    "esd_post", Path(__file__).resolve().parents[1] / "benches" / "esd_post.py")
esd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(esd)

TIME = np.linspace(0, 5.3e-6, 53001)
CASES = Path(__file__).resolve().parent / "cases"


def run_of(vectors):
    names = ["time"] + list(vectors)
    table = {"time": TIME}
    table.update(vectors)
    return raw.Raw("zap", "Transient Analysis", names, table)


def decay(tau, level=3.0):
    start = esd.END + esd.SETTLE
    return np.where(TIME < start, level, level * np.exp(-(TIME - start) / tau))


@pytest.mark.parametrize("tau", [0.8e-6, 1.5e-6])
def test_hold_decay_falls_through_one_over_e(tau):
    level, fitted = esd.hold_decay(run_of({"v(xdut.xcore.hold)": decay(tau)}))
    assert level == pytest.approx(3.0, rel=1e-3)
    assert fitted == pytest.approx(tau, rel=0.01)


def test_hold_decay_fits_a_slow_tail():
    level, fitted = esd.hold_decay(run_of({"v(xdut.xcore.hold)": decay(20e-6)}))
    assert fitted == pytest.approx(20e-6, rel=0.02)


def test_hold_decay_rejects_a_flat_node():
    with pytest.raises(raw.RawError):
        esd.hold_decay(run_of({"v(xdut.xcore.hold)": np.full_like(TIME, 0.05)}))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_pair_in_both_orders(order):
    small = 2.0 * np.sin(TIME * 1e7)
    large = 5.0 * np.sin(TIME * 1e7)
    vectors = {"v(a)": small, "v(b)": np.zeros_like(TIME), "v(c)": large, "v(d)": -large}
    devices = [("xdut.xone.xm1", "nfet", ["a", "b"]), ("xdut.xtwo.xm1", "nfet", ["c", "d"])][::order]
    worst, name, blocks = esd.largest_pairs(run_of(vectors), devices)
    assert worst == pytest.approx(10.0, rel=1e-3)
    assert name.startswith("xdut.xtwo.xm1")
    assert blocks["xone"][0] == pytest.approx(2.0, rel=1e-3)


def test_turn_on_takes_the_last_device():
    vectors = {"v(zero)": np.zeros_like(TIME)}
    rx = {}
    for index, device in enumerate(esd.DEVICES):
        # Each gate crosses 1 V at 2 ns plus 1 ns a device after the pulse starts
        crossing = esd.START + (2 + index) * 1e-9
        vectors[f"v(g{index})"] = np.clip((TIME - esd.START) / (crossing - esd.START), 0, 3)
        rx[device] = ("zero", f"g{index}", "zero")
    assert esd.turn_on(run_of(vectors), rx) == pytest.approx(7e-9, abs=2e-10)


def test_turn_on_fails_when_a_device_stays_off():
    vectors = {"v(zero)": np.zeros_like(TIME), "v(g)": np.full_like(TIME, 0.5)}
    rx = {device: ("zero", "g", "zero") for device in esd.DEVICES}
    with pytest.raises(raw.RawError):
        esd.turn_on(run_of(vectors), rx)


def test_missing_node_fails():
    with pytest.raises(raw.RawError):
        esd.voltage(run_of({"v(a)": np.zeros_like(TIME)}), "xdut.nowhere")


def test_resistor_pairs_are_ends_against_body():
    # A resistor's own drop is not a stress; each end against its body is
    vectors = {"v(a)": np.full_like(TIME, 5.0), "v(b)": np.full_like(TIME, 0.0),
               "v(w)": np.full_like(TIME, 3.0)}
    devices = [("xdut.xone.xr1", "sky130_fd_pr__res_high_po", ["a", "b", "w"])]
    worst, name, _ = esd.largest_pairs(run_of(vectors), devices)
    assert worst == pytest.approx(3.0, rel=1e-6)
    assert name.endswith("b-w")


def test_mim_plates_are_a_pair():
    vectors = {"v(a)": np.full_like(TIME, 4.0), "v(b)": np.full_like(TIME, 0.5)}
    devices = [("xdut.xone.xc1", "sky130_fd_pr__cap_mim_m3_1", ["a", "b"])]
    worst, _, _ = esd.largest_pairs(run_of(vectors), devices)
    assert worst == pytest.approx(3.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_junction_forward_covers_sources_drains_and_wells(order):
    # The nfet's p-well at 3 V: 0.7 V above its source and 0.2 V above its deep n-well, or
    # the other way round; the pfet's drain and source sit on its n-well
    ones = np.ones_like(TIME)
    source, well = (2.3, 2.8) if order == 1 else (2.8, 2.3)
    vectors = {"v(ant)": 5.0 * ones, "v(xdut.mid)": source * ones,
               "v(xdut.xcell.pw)": 3.0 * ones, "v(xdut.dnw)": well * ones,
               "v(vdd)": 0 * ones, "v(out)": 0 * ones, "v(xdut.nw)": 0 * ones}
    rows = esd.junction_forward(run_of(vectors), [str(CASES / "junction_deck.sp")])
    print(f"esd test: worst {rows[0]}")
    assert [row[0] for row in rows[:2]] == pytest.approx([0.7, 0.2])
    names = [row[1:3] for row in rows[:2]]
    expected = [("xdut.xcell.xn1", "body-source"), ("xdut.xcell.xpw1", "pwell-deepnwell")]
    assert names == expected[::order]


def test_junction_forward_without_a_switch_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\nr1 a 0 1k\n.end\n")
    with pytest.raises(netlist.NetlistError):
        esd.junction_forward(run_of({"v(a)": np.zeros_like(TIME)}), [str(deck)])


def test_hold_rise_from_before_the_pulse_to_its_end():
    hold = np.where(TIME < esd.START, 0.1, np.where(TIME < esd.END, 1.3, 1.0))
    assert esd.hold_rise(run_of({"v(xdut.xcore.hold)": hold})) == pytest.approx(0.9, abs=1e-6)
