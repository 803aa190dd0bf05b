"""Known answers for the powered TX-mode zap figures."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import raw

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("zaptx_post", ROOT / "benches" / "zaptx_post.py")
zaptx = importlib.util.module_from_spec(spec)
spec.loader.exec_module(zaptx)

TIME = np.linspace(0, 2e-6, 20001)
NFET = "sky130_fd_pr__nfet_01v8"
WELL = "sky130_fd_pr__model__parasitic__diode_pw2dn"


def pulse(peak, start=10e-9, stop=130e-9):
    return np.where((TIME >= start) & (TIME <= stop), peak, 0.0)


def run_of(vectors, time=TIME):
    names = ["time"] + list(vectors)
    table = {"time": time}
    table.update(vectors)
    return raw.Raw("zap", "Transient Analysis", names, table)


def pins(ant=5.5, tx=4.2, rx=0.8, gate=3.4):
    return {"v(ant)": pulse(ant), "v(tx)": pulse(tx) - pulse(0.3, 130e-9, 200e-9),
            "v(rx)": pulse(rx), "v(xdut.xcore.fh)": pulse(gate), "v(zero)": np.zeros_like(TIME)}


def test_pin_peaks_known_answers():
    print("zaptx test: pin peaks of a known pulse", flush=True)
    peaks = zaptx.pin_peaks(run_of(pins()))
    assert peaks["ant_max_v"] == pytest.approx(5.5)
    assert peaks["tx_max_v"] == pytest.approx(4.2)
    assert peaks["tx_min_v"] == pytest.approx(-0.3)
    assert peaks["rx_max_v"] == pytest.approx(0.8)
    assert peaks["shunt_vgs_max_v"] == pytest.approx(3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_largest_pair_in_both_orders(order):
    print(f"zaptx test: largest pair, order {order}", flush=True)
    vectors = pins()
    vectors["v(a)"] = pulse(4.5)
    vectors["v(b)"] = pulse(2.0)
    devices = [("xdut.xone.xm1", NFET, ["ant", "a", "zero", "zero"]),
               ("xdut.xtwo.xm1", NFET, ["b", "zero", "zero", "zero"]),
               ("xdut.xtwo.xpw1", WELL, ["b", "a"]),
               ("xdut.xtwo.xpw2", WELL, ["c", "b"])][::order]
    # The second p-well stands 0.6 V above its deep n-well during the pulse
    vectors["v(c)"] = pulse(2.6)
    found, name, blocks = zaptx.figures(run_of(vectors), devices)
    assert found["pair_max_v"] == pytest.approx(5.5)
    assert name.startswith("xdut.xone.xm1 ant-")
    assert blocks["xtwo"][0] == pytest.approx(2.5)
    assert found["well_forward_max_v"] == pytest.approx(0.6)


def test_a_short_run_fails():
    print("zaptx test: a transient that stopped early", flush=True)
    time = np.linspace(0, 1e-6, 101)
    vectors = {key: value[:101] for key, value in pins().items()}
    with pytest.raises(raw.RawError, match="stopped"):
        zaptx.figures(run_of(vectors, time), [("xdut.xone.xpw1", WELL, ["zero", "zero"])])


def test_a_missing_node_fails():
    print("zaptx test: a run without the shunt gate", flush=True)
    vectors = pins()
    del vectors["v(xdut.xcore.fh)"]
    with pytest.raises(raw.RawError):
        zaptx.pin_peaks(run_of(vectors))


def test_a_missing_raw_file_fails(tmp_path):
    print("zaptx test: no raw file", flush=True)
    (tmp_path / "run.sp").write_text("deck\n.end\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zaptx_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_a_garbled_raw_file_fails(tmp_path):
    print("zaptx test: a garbled raw file", flush=True)
    (tmp_path / "run.sp").write_text("deck\n.end\n")
    (tmp_path / "zaptx.raw").write_text("Title: zap\nNo. Variables: x\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zaptx_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
