"""Known answers for the zap figures."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import raw

spec = importlib.util.spec_from_file_location(
    "esd_post", Path(__file__).resolve().parents[1] / "benches" / "esd_post.py")
esd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(esd)

TIME = np.linspace(0, 5.3e-6, 53001)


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
def test_well_forward_takes_anode_less_cathode_in_both_orders(order):
    # p-well 0.7 V above its deep n-well forward; the other reverse-biased by 2 V
    vectors = {"v(p1)": np.full_like(TIME, 3.7), "v(n1)": np.full_like(TIME, 3.0),
               "v(p2)": np.full_like(TIME, 1.0), "v(n2)": np.full_like(TIME, 3.0)}
    model = "sky130_fd_pr__model__parasitic__diode_pw2dn"
    devices = [("xdut.xone.xpw1", model, ["p1", "n1"]), ("xdut.xone.xpw2", model, ["p2", "n2"])][::order]
    found = esd.well_forward(run_of(vectors), devices)
    assert found[0][0] == pytest.approx(0.7, rel=1e-6)
    assert found[0][1] == "xdut.xone.xpw1"
    assert found[1][0] == pytest.approx(-2.0, rel=1e-6)


def test_well_forward_without_wells_fails():
    with pytest.raises(raw.RawError):
        esd.well_forward(run_of({"v(a)": np.zeros_like(TIME)}), [])


def test_hold_rise_from_before_the_pulse_to_its_end():
    hold = np.where(TIME < esd.START, 0.1, np.where(TIME < esd.END, 1.3, 1.0))
    assert esd.hold_rise(run_of({"v(xdut.xcore.hold)": hold})) == pytest.approx(0.9, abs=1e-6)


def test_simulated_netlists_follow_the_deck(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "core.spice").write_text(".subckt core a b\n.ends\n")
    (tmp_path / "cells.spice").write_text('.include "core.spice"\n.subckt top a\n.ends\n')
    (tmp_path / "run.sp").write_text(f"deck\n.include {kit}/models.spice\n.include cells.spice\n.end\n")
    found = [Path(p).name for p in esd.simulated_netlists(tmp_path / "run.sp")]
    print(f"esd: netlists {found}", flush=True)
    assert found == ["run.sp", "cells.spice", "core.spice"]


def test_simulated_netlists_fail_on_a_missing_include(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(raw.RawError, match="missing"):
        esd.simulated_netlists(tmp_path / "run.sp")
