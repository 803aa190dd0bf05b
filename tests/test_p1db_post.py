"""Known answers for the p1db bench's post script and its step times."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import rf

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "p1db.sp"
POST = ROOT / "benches" / "p1db_post.py"
SPEC = importlib.util.spec_from_file_location("p1db_post", POST)
p1db_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(p1db_post)

POINTS_PER_PERIOD = 64
GAINS = [-1.40, -1.43, -1.70, -2.50]
SHIFTS_MV = {"h": 1.5, "bus": -2.0, "shunt_bus": -40.0, "fh": -70.0,
             "f1": 12.0, "f2": -30.0, "f3": 5.0, "f4": 0.0, "f5": -3.0}
RAMP_MV_US = 100.0
GATE_CURRENT = 0.25e-6
CASE = ROOT / "tests" / "cases" / "junction_deck.sp"


def seconds(text):
    units = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * units.get(match.group(2), 1.0)


def deck_sources():
    """(amplitude, frequency, delay) of each staircase source, in deck order."""
    sources = []
    for line in DECK.read_text().splitlines():
        match = re.match(r"vstep\d+ \S+ \S+ sin\(0 (\S+) (\S+)(?: (\S+))?\)", line)
        if match:
            amplitude, frequency, delay = match.groups()
            sources.append((float(amplitude), float(frequency), seconds(delay) if delay else 0.0))
    return sources


def test_deck_steps_match_the_post_script():
    print("checking the deck's staircase against the post script's step table")
    sources = deck_sources()
    assert len(sources) == len(p1db_post.POWERS)
    peak = 0.0
    for index, (amplitude, frequency, delay) in enumerate(sources):
        assert frequency == p1db_post.FREQUENCY
        start = 0.0 if index == 0 else p1db_post.step_end(index - 1)
        assert delay == pytest.approx(start, abs=1e-12)
        # Whole periods keep every source in phase
        assert delay * frequency == pytest.approx(round(delay * frequency), abs=1e-6)
        peak += amplitude
        assert peak == pytest.approx(rf.peak_from_available(p1db_post.POWERS[index]), abs=1e-3)


def test_deck_runs_to_the_last_step_and_windows_fit():
    match = re.search(r"^tran \S+ (\S+)", DECK.read_text(), re.M)
    stop = seconds(match.group(1))
    assert stop == pytest.approx(p1db_post.step_end(len(p1db_post.POWERS) - 1), abs=1e-12)
    window = p1db_post.PERIODS / p1db_post.FREQUENCY
    # The first step takes one window; the others a window and the drift's earlier one
    assert window < p1db_post.FIRST
    assert window + p1db_post.DRIFT_LEAD < p1db_post.STEP
    print(f"steps of {p1db_post.STEP * 1e6:.2f} us, {stop * 1e6:.2f} us in all")


def test_junction_run_ends_with_the_20_dbm_step():
    text = DECK.read_text()
    match = re.search(r"^tran \S+ (\S+) (\S+) \S+\nwrite p1db_junctions.raw", text, re.M)
    stop, start = seconds(match.group(1)), seconds(match.group(2))
    assert stop == pytest.approx(p1db_post.step_end(p1db_post.POWERS.index(20)), abs=1e-12)
    assert stop - start == pytest.approx(p1db_post.JUNCTION_WINDOW, abs=1e-12)


def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    lines = ["Title: p1db post test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


def staircase(gains, shifts_mv, ramp_mv_us=0.0, stop=None):
    """Synthetic run: each step's tone, ANT at the step's gain, nodes shifted from the first step."""
    frequency = p1db_post.FREQUENCY
    last = p1db_post.step_end(len(p1db_post.POWERS) - 1) if stop is None else stop
    time = np.arange(int(round(last * frequency * POINTS_PER_PERIOD)) + 1) / (POINTS_PER_PERIOD * frequency)
    ends = np.array([p1db_post.step_end(k) for k in range(len(p1db_post.POWERS))])
    index = np.minimum(np.searchsorted(ends, time * (1 - 1e-12)), len(ends) - 1)
    carrier = np.sin(2 * math.pi * frequency * time)
    peaks = np.array([rf.peak_from_available(p) for p in p1db_post.POWERS])[index]
    ant = peaks / 2 * 10 ** (np.array(gains)[index] / 20) * carrier
    vectors = {"time": time, "v(tone)": peaks * carrier, "v(ant)": ant}
    for name, vector in p1db_post.NODES.items():
        level = 0.5 + 1e-3 * shifts_mv.get(name, 0.0) * (index > 0)
        vectors[vector] = level + 0.05 * carrier
    # Ramp the shunt gate through the 20 dBm step, at its shift in the last window
    inside = index == 1
    middle = ends[1] - p1db_post.PERIODS / frequency / 2
    vectors[p1db_post.NODES["fh"]][inside] += 1e-3 * ramp_mv_us * 1e6 * (time[inside] - middle)
    vectors[p1db_post.TOP_GATE_CURRENT] = GATE_CURRENT + 0 * time
    return vectors


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True,
                            text=True)
    printed = {name: float(value)
               for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return result, printed


def test_known_staircase(tmp_path):
    print("checking a staircase with a known 1 dB point, shifts and drift")
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, SHIFTS_MV, RAMP_MV_US))
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    # Drops of 0.30 and 1.10 dB at 22 and 24 dBm: 1 dB lies 7/8 of the way
    assert printed["tx_ip1db_0g9_dbm"] == pytest.approx(22 + 2 * 0.7 / 0.8, abs=0.01)
    assert printed["gain_drop_20dbm_db"] == pytest.approx(0.03, abs=1e-3)
    for name, shift in SHIFTS_MV.items():
        assert printed[f"{name}_shift_20dbm_mv"] == pytest.approx(shift, abs=0.05), name
    # f2 falls furthest, so the largest shift is its size
    assert printed["gate_shift_max_20dbm_mv"] == pytest.approx(30.0, abs=0.05)
    assert "largest gate shift on f2" in result.stderr
    assert printed["drift_20dbm_mv_us"] == pytest.approx(RAMP_MV_US, rel=0.01)
    assert printed["top_gate_mean_20dbm_mv"] == pytest.approx(500 + SHIFTS_MV["f1"], abs=0.05)
    assert printed["top_gate_current_20dbm_ua"] == pytest.approx(1e6 * GATE_CURRENT)
    # Without a junction run the junction figure is missing, not zero
    assert "junction_forward_max_v" not in printed
    assert "not measured" in result.stderr


def junction_run(path, forward, start=None):
    """Every node of the case deck over the window, one pfet drain forward-biased."""
    stop = p1db_post.step_end(p1db_post.POWERS.index(20))
    start = stop - p1db_post.JUNCTION_WINDOW if start is None else start
    time = np.linspace(start, stop, 3001)
    ones = np.ones_like(time)
    write_raw(path, {"time": time, "v(ant)": 2.0 * ones, "v(xdut.mid)": 0 * ones,
                     "v(xdut.xcell.pw)": -0.5 * ones, "v(xdut.dnw)": 1.8 * ones,
                     "v(vdd)": 1.8 * ones,
                     "v(out)": 1.8 + forward * np.sin(2 * math.pi * p1db_post.FREQUENCY * time),
                     "v(xdut.nw)": 1.8 * ones})


def test_junction_figure_at_20_dbm(tmp_path):
    print("checking the junction check over the 20 dBm step")
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, SHIFTS_MV))
    (tmp_path / "run.sp").write_text(CASE.read_text())
    junction_run(tmp_path / p1db_post.JUNCTION_RUN, 0.55)
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["junction_forward_max_v"] == pytest.approx(0.55, abs=2e-3)
    assert "xdut.xp1 drain-body" in result.stderr
    assert "forward-biased past 0.5 V" in result.stderr


def test_junction_run_short_of_the_window_fails(tmp_path):
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, SHIFTS_MV))
    (tmp_path / "run.sp").write_text(CASE.read_text())
    junction_run(tmp_path / p1db_post.JUNCTION_RUN, 0.2, start=1.2e-6)
    result, printed = run_post(tmp_path)
    assert "junction_forward_max_v" not in printed
    assert "window" in result.stderr


def test_largest_gate_shift_in_the_other_order(tmp_path):
    shifts = dict(SHIFTS_MV, f2=30.0, f5=-45.0)
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, shifts))
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["gate_shift_max_20dbm_mv"] == pytest.approx(45.0, abs=0.05)
    assert "largest gate shift on f5" in result.stderr
    assert printed["drift_20dbm_mv_us"] == pytest.approx(0.0, abs=0.5)


def test_no_compression_prints_the_last_step_as_a_bound(tmp_path):
    write_raw(tmp_path / "p1db.raw", staircase([-1.4, -1.42, -1.5, -1.9], SHIFTS_MV))
    result, printed = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed["tx_ip1db_0g9_dbm"] == pytest.approx(24.0, abs=0.01)
    assert "printed as a bound" in result.stderr


def test_missing_run_fails(tmp_path):
    result, printed = run_post(tmp_path)
    assert result.returncode != 0
    assert "tx_ip1db_0g9_dbm" not in printed


def test_run_stopped_early_fails(tmp_path):
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, SHIFTS_MV, stop=p1db_post.step_end(2)))
    result, printed = run_post(tmp_path)
    assert result.returncode != 0
    assert "before its last step" in result.stderr
    assert not printed


def test_garbled_run_fails(tmp_path):
    write_raw(tmp_path / "p1db.raw", staircase(GAINS, SHIFTS_MV))
    data = (tmp_path / "p1db.raw").read_bytes()
    (tmp_path / "p1db.raw").write_bytes(data[: len(data) // 2])
    result, printed = run_post(tmp_path)
    assert result.returncode != 0
    assert "truncated" in result.stderr
