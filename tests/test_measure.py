"""Known answers for the measurement code."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import raw, rf, sparams

CASES = Path(__file__).parent / "cases"


def abcd_to_s(a, b, c, d, z0=50.0):
    delta = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / delta, 2 * (a * d - b * c) / delta],
                     [2 / delta, (-a + b / z0 - c * z0 + d) / delta]])


def pi_attenuator(frequency):
    shunt_a = 1 / 100.0
    shunt_b = 1 / 300.0 + 2j * math.pi * frequency * 1e-12
    series = 50.0
    first = np.array([[1, 0], [shunt_a, 1]])
    middle = np.array([[1, series], [0, 1]])
    last = np.array([[1, 0], [shunt_b, 1]])
    (a, b), (c, d) = first @ middle @ last
    return abcd_to_s(a, b, c, d)


@pytest.fixture(scope="module")
def pi_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    folder = tmp_path_factory.mktemp("pi")
    deck = folder / "pi.sp"
    shutil.copy(CASES / "pi_attenuator.sp", deck)
    print("running ngspice on the pi attenuator")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, check=True, capture_output=True)
    runs = sparams.read_runs(str(folder / "pi_{port}.raw"), ["a", "b"])
    runs["folder"] = folder
    return runs


def test_pi_attenuator_matches_computed_s(pi_runs):
    network = sparams.network(pi_runs, ["a", "b"])
    for index, frequency in enumerate(network.f):
        expected = pi_attenuator(frequency)
        assert np.allclose(network.s[index], expected, atol=1e-6), frequency


def test_pi_attenuator_ports_not_swapped(pi_runs):
    network = sparams.network(pi_runs, ["a", "b"])
    s11 = sparams.at(network, 0, 0, 1.8e9)
    s22 = sparams.at(network, 1, 1, 1.8e9)
    expected = pi_attenuator(1.8e9)
    # Linear interpolation between grid points costs a few 1e-4
    assert abs(s11 - expected[0, 0]) < 2e-3
    assert abs(s22 - expected[1, 1]) < 2e-3
    assert abs(s11 - s22) > 0.1


def test_insertion_loss_of_matched_attenuator():
    # A 6 dB pi pad between 50 ohm ports
    shunt = 1 / 150.48
    (a, b), (c, d) = (np.array([[1, 0], [shunt, 1]]) @ np.array([[1, 37.35], [0, 1]])
                      @ np.array([[1, 0], [shunt, 1]]))
    s = abcd_to_s(a, b, c, d)
    assert rf.loss_db(s[1, 0]) == pytest.approx(6.00, abs=0.02)
    assert rf.return_loss_db(s[0, 0]) > 40


def test_loss_of_a_gain_is_negative():
    assert rf.loss_db(2.0) == pytest.approx(-6.0206, abs=1e-3)


def test_power_conversions():
    assert rf.dbm_from_peak(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert rf.peak_from_available(20.0) == pytest.approx(2 * 3.1623, abs=1e-3)
    assert rf.available_dbm(rf.peak_from_available(13.0)) == pytest.approx(13.0)


def test_tone_phasor_on_uneven_steps():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate(([0, 20e-9], rng.uniform(0, 20e-9, 20000))))
    signal = 0.3 + 1.5 * np.cos(2 * math.pi * 0.9e9 * time - 0.4) + 0.2 * np.cos(2 * math.pi * 1.8e9 * time)
    phasor = rf.tone(time, signal, 0.9e9, 5e-9, 18e-9)
    assert abs(phasor) == pytest.approx(1.5, rel=2e-3)
    phase = math.atan2(phasor.imag, phasor.real) + 2 * math.pi * 0.9e9 * 5e-9
    assert math.remainder(phase + 0.4, 2 * math.pi) == pytest.approx(0.0, abs=5e-3)
    assert rf.mean(time, signal, 5e-9, 18e-9) == pytest.approx(0.3, abs=0.01)


def test_mean_rejects_window_past_the_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        rf.mean(time, np.ones_like(time), 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        rf.tone(time, np.ones_like(time), 1e9, 0.5e-6, 2e-6)


def test_mean_of_a_supply_step():
    # 1 uA for the first half of the window and 3 uA for the second
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 2e-6])
    current = np.array([1e-6, 1e-6, 3e-6, 3e-6])
    assert rf.mean(time, current, 0, 2e-6) == pytest.approx(2e-6, rel=1e-3)
    assert rf.mean(time, -current, 0, 1e-6) == pytest.approx(-1e-6, rel=1e-3)


def test_compression_of_a_cubic_law():
    # y = x - x^3 / 3 compresses by 1 dB where (3/4) A^2 / 3 = 1 - 10^(-1/20)
    amplitude_1db = math.sqrt(4 * (1 - 10 ** (-1 / 20)))
    time = np.linspace(0, 10e-9, 20001)
    powers = np.arange(-20.0, 12.0, 0.5)
    gains = []
    for power in powers:
        amplitude = rf.peak_from_available(power) / 2
        x = amplitude * np.cos(2 * math.pi * 0.9e9 * time)
        y = x - x ** 3 / 3
        gains.append(rf.db20(rf.tone(time, y, 0.9e9, 0, 10e-9) / amplitude))
    expected = rf.dbm_from_peak(amplitude_1db)
    assert rf.compression_point(powers, gains) == pytest.approx(expected, abs=0.1)


def test_compression_not_reached():
    assert rf.compression_point([0, 10, 20], [-1.0, -1.2, -1.5]) is None


def test_compression_rejects_falling_steps():
    with pytest.raises(ValueError):
        rf.compression_point([20, 10, 0], [-3.0, -1.2, -1.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    figures = dict(list({"tx": 0.8, "rx": 1.4, "iso": 1.1}.items())[::order])
    assert rf.worst(figures) == ("rx", 1.4)
    assert rf.worst(figures, highest=False) == ("tx", 0.8)


def test_worst_rejects_missing_value():
    with pytest.raises(ValueError):
        rf.worst({"tx": 0.8, "rx": float("nan")})
    with pytest.raises(ValueError):
        rf.worst({})


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_truncated_raw_fails(pi_runs, tmp_path):
    complete = (pi_runs["folder"] / "pi_a.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(complete[:-40])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 3\nVariables:\nBinary:\n")
    with pytest.raises(raw.RawError):
        raw.read(path)
