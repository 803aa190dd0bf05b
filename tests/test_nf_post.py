"""Known answers for the nf bench's deck arithmetic and post script."""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import raw, sparams

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "nf_post.py"
SPEC = importlib.util.spec_from_file_location("nf_post", POST)
nf_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(nf_post)

# Unequal shunts make S11 and S22 differ, so a swapped port shows
SHUNT_ANT, SERIES, SHUNT_RX = 100.0, 50.0, 300.0

PAD = f"""
.subckt riesel_guard ANT TX RX TXEN RXEN VDD VSS
rshunta ANT VSS {SHUNT_ANT}
rseries ANT RX {SERIES}
rshuntb RX VSS {SHUNT_RX}
rholdtx TX VSS 1meg
rholdtxen TXEN VSS 1meg
rholdrxen RXEN VSS 1meg
rholdvdd VDD VSS 1meg
.ends riesel_guard
"""


def pad_s(z0=50.0):
    """S of the pad with the bench's 100 fF pads folded in, at 1.8 GHz."""
    w = 2 * math.pi * nf_post.FREQUENCY
    first = np.array([[1, 0], [1 / SHUNT_ANT + 1j * w * 100e-15, 1]])
    middle = np.array([[1, SERIES], [0, 1]])
    last = np.array([[1, 0], [1 / SHUNT_RX + 1j * w * 100e-15, 1]])
    (a, b), (c, d) = first @ middle @ last
    delta = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / delta, 2 * (a * d - b * c) / delta],
                     [2 / delta, (-a + b / z0 - c * z0 + d) / delta]])


def pad_bound_db(celsius):
    s = pad_s()
    gain = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    return 10 * math.log10(1 + (1 / gain - 1) * (celsius + 273.15) / 290.0)


def bench_on_pad(folder, celsius):
    """Run the nf bench's own deck with the pad in place of the switch."""
    deck = (ROOT / "benches" / "nf.sp").read_text()
    deck = deck.replace(".include $ROOT/ip/riesel_guard.spice", PAD)
    # The pad has no well diodes to alter
    deck, count = re.subn(r"\.include \$ROOT/benches/wells\.inc\n", "", deck)
    assert count == 1, "the deck's well include moved"
    deck, count = re.subn(r"let gate_noise = .*", "let gate_noise = onoise_r.xdut.rseries", deck)
    assert count == 1, "the deck's gate noise check moved"
    deck = deck.replace(".end\n", f".param vdd=1.8\n.temp {celsius}\n.end\n")
    (folder / "nf.sp").write_text(deck)
    print(f"running the nf deck on a resistive pad at {celsius} C")
    result = subprocess.run(["ngspice", "-b", "nf.sp"], cwd=folder, capture_output=True, text=True,
                            check=True)
    match = re.search(r"rx_nf_1g8_db = (\S+)", result.stdout)
    assert match, result.stdout[-2000:]
    return float(match.group(1))


def run_post(folder, celsius=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if celsius is not None:
        env["SIGNOFF_TEMP"] = str(celsius)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.fixture(scope="module", params=[85, -40])
def pad_run(request, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    folder = tmp_path_factory.mktemp(f"pad{request.param}")
    deck_figure = bench_on_pad(folder, request.param)
    return folder, request.param, deck_figure


def test_deck_refers_the_source_to_290_kelvin(pad_run):
    # A network of resistors at T makes exactly the passive figure
    folder, celsius, deck_figure = pad_run
    assert deck_figure == pytest.approx(pad_bound_db(celsius), abs=2e-4)


def test_post_prints_the_passive_figure_of_a_known_pad(pad_run):
    folder, celsius, _ = pad_run
    result = run_post(folder, celsius)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    print(f"pad at {celsius} C: bound {printed['rx_nf_passive_1g8_db']:.4f} dB, "
          f"expected {pad_bound_db(celsius):.4f} dB")
    assert printed["rx_nf_passive_1g8_db"] == pytest.approx(pad_bound_db(celsius), abs=2e-4)
    s = pad_s()
    loss = -10 * math.log10(abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2))
    assert printed["rx_available_loss_1g8_db"] == pytest.approx(loss, abs=2e-4)


def test_run_temperature_is_the_corners(pad_run):
    folder, celsius, _ = pad_run
    noise = raw.read(folder / "nf_noise.raw")
    assert nf_post.port_temperature(noise) == pytest.approx(celsius + 273.15, abs=0.01)


def test_other_corner_temperature_fails(pad_run):
    folder, celsius, _ = pad_run
    result = run_post(folder, celsius + 30)
    assert result.returncode != 0
    assert "temperature of its own" in result.stderr


def one_point(s):
    frequency = sparams.skrf.Frequency.from_f([nf_post.FREQUENCY], unit="hz")
    return sparams.skrf.Network(frequency=frequency, s=np.array([s]), z0=50)


def test_available_gain_uses_the_output_port():
    # A mismatched input costs G_A nothing; a mismatched output is taken out of it
    assert nf_post.available_gain(one_point([[0.6, 0.5], [0.5, 0.0]])) == pytest.approx(0.25)
    assert nf_post.available_gain(one_point([[0.0, 0.5], [0.5, 0.6]])) == pytest.approx(0.25 / 0.64)


def test_passive_factor_known_values():
    # 3 dB of loss at 290 K is a 3 dB figure; at 580 K the excess doubles
    assert nf_post.passive_factor(0.5, 290.0) == pytest.approx(2.0)
    assert nf_post.passive_factor(0.5, 580.0) == pytest.approx(3.0)
    assert nf_post.passive_factor(1.0, 358.15) == pytest.approx(1.0)


def test_gain_above_one_fails():
    with pytest.raises(ValueError, match="passive"):
        nf_post.available_gain(one_point([[0.0, 0.0], [1.2, 0.0]]))


def test_missing_run_fails(pad_run, tmp_path):
    folder, celsius, _ = pad_run
    for name in ("nf_noise.raw", "nf_ant.raw", "nf_rx.raw"):
        copy = tmp_path / name.replace(".raw", "")
        copy.mkdir()
        for other in ("nf_noise.raw", "nf_ant.raw", "nf_rx.raw"):
            if other != name:
                shutil.copy(folder / other, copy / other)
        result = run_post(copy, celsius)
        print(f"without {name}: exit {result.returncode}")
        assert result.returncode != 0
        assert name in result.stderr


def test_garbled_run_fails(pad_run, tmp_path):
    folder, celsius, _ = pad_run
    for name in ("nf_noise.raw", "nf_rx.raw"):
        copy = tmp_path / name.replace(".raw", "")
        copy.mkdir()
        for other in ("nf_noise.raw", "nf_ant.raw", "nf_rx.raw"):
            shutil.copy(folder / other, copy / other)
        data = (copy / name).read_bytes()
        (copy / name).write_bytes(data[: len(data) - 9])
        result = run_post(copy, celsius)
        print(f"truncated {name}: exit {result.returncode}")
        assert result.returncode != 0
        assert "truncated" in result.stderr


def test_noise_run_at_another_frequency_fails(pad_run, tmp_path):
    folder, _, _ = pad_run
    noise = raw.read(folder / "nf_noise.raw")
    noise.vectors[noise.names[0]] = np.array([0.9e9])
    with pytest.raises(raw.RawError, match="Hz"):
        nf_post.port_temperature(noise)
