"""Known answers for the det bench's post script."""

import importlib.util
import math
import subprocess
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import raw, rf

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("det_post", ROOT / "benches" / "det_post.py")
det_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(det_post)

QUIESCENT = 0.004
GATE_CURRENT = -0.1e-6


def write_raw(path, vectors, points=None):
    """Write vectors (time first) as an ngspice binary raw file."""
    names = list(vectors)
    count = len(vectors[names[0]]) if points is None else points
    lines = ["Title: det post test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.astype("<f8").tobytes())


def staircase(setting, peaks, rises, lag=0.0, ramp=0.0, settling=0.2e-6):
    """Synthetic run: ANT peak and a bus rise per step, gates quiet.

    lag makes the bus approach each step's rise exponentially with time constant settling; ramp
    adds a rise that grows linearly through each step, in V/s.
    """
    frequency, step = setting["frequency"], setting["step"]
    levels = setting["levels"]
    points_per_step = int(round(step * frequency * 16))
    time = np.arange(len(levels) * points_per_step + 1) / (16 * frequency)
    index = np.minimum((time / step * (1 - 1e-12)).astype(int), len(levels) - 1)
    within = time - index * step
    envelope = np.array([rf.peak_from_available(dbm) for dbm in levels])[index]
    ant = np.array(peaks)[index] * np.sin(2 * math.pi * frequency * time)
    settle = 1 - lag * np.exp(-within / settling)
    bus = QUIESCENT + np.array(rises)[index] * settle + ramp * within
    bus[0] = QUIESCENT
    vectors = {"time": time, "v(ant)": ant, "v(envelope)": envelope, "v(xdut.grx_series)": bus}
    for gate in ("f1", "f2", "f3", "f4", "f5"):
        vectors[f"v(xdut.xcore.{gate})"] = np.full_like(time, QUIESCENT)
    vectors["v(xdut.xcore.hold)"] = np.full_like(time, QUIESCENT)
    vectors[det_post.TOP_GATE_CURRENT] = np.full_like(time, GATE_CURRENT)
    return vectors


def string_run(path, current, top, hold, stray=0.0):
    vectors = {"frequency": [0.0], "v(string)": [top], "v(sdh)": [hold],
               "i(vstring)": [current], "v(sbias)": [stray * 1e9]}
    for index in range(1, 11):
        vectors[f"v(stap{index})"] = [0.0]
    write_raw(path, vectors)


PEAKS = [2.8, 3.9, 4.9, 5.6, 6.3]
RISES = [0.002, 0.008, 0.018, 0.030, 0.06]
# 20 mV lies a sixth of the way from 18 to 30 mV
CROSSING = 4.9 + (0.02 - 0.018) / 0.012 * 0.7


def test_staircase_crossing_is_interpolated():
    print("checking the crossing of a known staircase")
    setting = det_post.RUNS["0g9"]
    vectors = staircase(setting, PEAKS, RISES)
    steps = det_post.measure_steps(_plot(vectors), setting["frequency"], setting["levels"],
                                   setting["step"])
    assert [step["peak"] for step in steps] == pytest.approx(PEAKS, rel=1e-3)
    assert [step["rises"]["bus"] for step in steps] == pytest.approx(RISES, abs=1e-9)
    value, bound = det_post.threshold(steps)
    assert bound is None
    assert value == pytest.approx(CROSSING, rel=1e-3)


def _plot(vectors):
    names = list(vectors)
    return raw.Raw("t", "Transient Analysis", names,
                   {name: np.asarray(values, dtype=float) for name, values in vectors.items()})


def test_no_crossing_gives_a_bound():
    setting = det_post.RUNS["1g8"]
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, [0.001] * len(PEAKS))),
                                   setting["frequency"], setting["levels"], setting["step"])
    assert det_post.threshold(steps) == (pytest.approx(6.3, rel=1e-3), det_post.ABOVE)


def test_crossing_at_the_lowest_step_gives_a_ceiling():
    setting = det_post.RUNS["0g9"]
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, [0.05] * len(PEAKS))),
                                   setting["frequency"], setting["levels"], setting["step"])
    assert det_post.threshold(steps) == (pytest.approx(2.8, rel=1e-3), det_post.BELOW)


def test_unsettled_rise_near_the_lowest_step_gives_a_ceiling():
    setting = det_post.RUNS["0g9"]
    rises = [0.012, 0.03] + [0.05] * 3
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, rises, ramp=4e3)),
                                   setting["frequency"], setting["levels"], setting["step"])
    assert det_post.threshold(steps) == (pytest.approx(3.9, rel=1e-3), det_post.BELOW)


def test_lagging_steps_extrapolate_to_the_settled_rise():
    print("checking the extrapolation of steps that are still settling")
    setting = dict(det_post.RUNS["0g9"], step=1.0e-6)
    vectors = staircase(setting, PEAKS, RISES, lag=1.0, settling=0.5e-6)
    steps = det_post.measure_steps(_plot(vectors),
                                   setting["frequency"], setting["levels"], setting["step"])
    # The last window still lacks 14% of each rise
    assert steps[3]["rises"]["bus"] == pytest.approx(RISES[3], abs=2e-5)
    value, bound = det_post.threshold(steps)
    assert not bound
    assert value == pytest.approx(CROSSING, rel=1e-3)


def test_node_ramping_from_the_lowest_step_gives_a_ceiling():
    # 20 mV/us adds 24 mV to every step, so the lowest already passes the rise
    setting = det_post.RUNS["0g9"]
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, RISES, ramp=2e4)),
                                   setting["frequency"], setting["levels"], setting["step"])
    assert det_post.threshold(steps) == (pytest.approx(2.8, rel=1e-3), det_post.BELOW)


def test_unsettled_gate_below_the_crossing_gives_its_low_end(capsys):
    setting = det_post.RUNS["0g9"]
    vectors = staircase(setting, PEAKS, RISES)

    # Ramp f1 by 20 mV/us from the third step on, never settling
    time = vectors["time"]
    index = np.minimum((time / setting["step"] * (1 - 1e-12)).astype(int), len(PEAKS) - 1)
    within = time - index * setting["step"]
    vectors["v(xdut.xcore.f1)"] = QUIESCENT + np.where(index >= 2, 0.02e6 * within, 0.0)
    steps = det_post.measure_steps(_plot(vectors), setting["frequency"], setting["levels"],
                                   setting["step"])
    assert det_post.threshold(steps) == (pytest.approx(PEAKS[1], rel=1e-3), None)
    assert "f1 had not settled" in capsys.readouterr().err
    # The threshold cannot lie above the step where f1 first stands 20 mV up
    assert det_post.ceiling(steps) == pytest.approx(PEAKS[2], rel=1e-3)


def test_ceiling_takes_a_settled_crossing_or_none():
    setting = det_post.RUNS["0g9"]
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, RISES)), setting["frequency"],
                                   setting["levels"], setting["step"])
    assert det_post.ceiling(steps) == pytest.approx(CROSSING, rel=1e-3)
    steps = det_post.measure_steps(_plot(staircase(setting, PEAKS, [0.0] * len(PEAKS))),
                                   setting["frequency"], setting["levels"], setting["step"])
    assert det_post.ceiling(steps) is None


def test_post_prints_both_ends_of_an_unsettled_range(complete):
    # f1 ramps from the third step: the threshold lies between 3.9 and 4.9 V
    setting = det_post.RUNS["0g9"]
    vectors = staircase(setting, PEAKS, RISES)
    time = vectors["time"]
    index = np.minimum((time / setting["step"] * (1 - 1e-12)).astype(int), len(PEAKS) - 1)
    within = time - index * setting["step"]
    vectors["v(xdut.xcore.f1)"] = QUIESCENT + np.where(index >= 2, 0.02e6 * within, 0.0)
    write_raw(complete / "det_0g9.raw", vectors)
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["threshold_v"] == pytest.approx(PEAKS[2], rel=1e-3)
    assert values["margin_v"] == pytest.approx(PEAKS[1] - 2.9, rel=1e-3)
    assert "upper end" in result.stderr


def manual_steps(rises_by_node, unsettled=()):
    """Steps with the given rises per node; nodes in unsettled never settle."""
    peaks = PEAKS[:len(next(iter(rises_by_node.values())))]
    steps = []
    for index, peak in enumerate(peaks):
        rises = {name: 0.0 for name in det_post.NODES}
        rises.update({name: values[index] for name, values in rises_by_node.items()})
        steps.append({"dbm": det_post.RUNS["0g9"]["levels"][index], "peak": peak, "rises": rises,
                      "settled": {name: name not in unsettled for name in det_post.NODES}})
    return steps


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_below_a_ceiling_is_taken(order):
    # bus creeps near 20 mV at the lowest step, a ceiling at 3.9 V; f1 crosses at 3.35 V
    rises = dict(list({"bus": [0.016, 0.03, 0.05], "f1": [0.01, 0.03, 0.05]}.items())[::order])
    steps = manual_steps(rises, unsettled=("bus",))
    assert det_post.threshold(steps) == (pytest.approx(3.35), det_post.BELOW)

    # With f1 crossing above the ceiling, the ceiling stands
    rises = dict(list({"bus": [0.016, 0.03, 0.05], "f1": [0.0, 0.01, 0.03]}.items())[::order])
    steps = manual_steps(rises, unsettled=("bus",))
    assert det_post.threshold(steps) == (pytest.approx(3.9), det_post.BELOW)


@pytest.mark.parametrize("order", [1, -1])
def test_lower_threshold_in_both_orders(order):
    thresholds = dict(list({"0g9": (3.4, None), "1g8": (3.9, None)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("0g9", 3.4, None)
    thresholds = dict(list({"0g9": (4.1, None), "1g8": (3.6, None)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("1g8", 3.6, None)


@pytest.mark.parametrize("order", [1, -1])
def test_bound_above_a_value_is_not_the_lower(order):
    above = det_post.ABOVE
    thresholds = dict(list({"0g9": (3.4, None), "1g8": (3.7, above)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("0g9", 3.4, None)
    thresholds = dict(list({"0g9": (3.9, None), "1g8": (3.7, above)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("1g8", 3.7, above)


@pytest.mark.parametrize("order", [1, -1])
def test_ceiling_keeps_the_lower_a_ceiling(order):
    below = det_post.BELOW
    thresholds = dict(list({"0g9": (1.1, below), "1g8": (3.7, None)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("0g9", 1.1, below)
    thresholds = dict(list({"0g9": (1.3, below), "1g8": (1.2, None)}.items())[::order])
    assert det_post.lower_threshold(thresholds) == ("1g8", 1.2, below)


def run_post(folder):
    print(f"running the post script on {folder}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "det_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.fixture
def complete(tmp_path):
    # 0.9 GHz crosses lower (5.02 V) than 1.8 GHz (5.35 V); 1.8 GHz peaks higher at 20 dBm
    write_raw(tmp_path / "det_0g9.raw", staircase(det_post.RUNS["0g9"], PEAKS, RISES))
    peaks = [peak + 0.1 for peak in PEAKS]
    rises = [0.0] * 2 + [0.01, 0.03, 0.1]
    write_raw(tmp_path / "det_1g8.raw", staircase(det_post.RUNS["1g8"], peaks, rises))
    string_run(tmp_path / "det_string_2ua.raw", 2e-6, 6.0, 0.4)
    string_run(tmp_path / "det_string_5ma.raw", 5e-3, 9.5, 1.2)
    return tmp_path


def test_post_prints_known_figures(complete):
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["threshold_0g9_v"] == pytest.approx(CROSSING, rel=1e-3)
    assert values["threshold_1g8_v"] == pytest.approx(5.0 + 0.5 * 0.7, rel=1e-3)
    assert values["threshold_v"] == pytest.approx(CROSSING, rel=1e-3)
    assert values["margin_v"] == pytest.approx(CROSSING - 2.9, rel=1e-3)
    assert values["ant_peak_20dbm_1g8_v"] == pytest.approx(2.9, rel=1e-3)
    for key in det_post.RUNS:
        assert values[f"top_gate_mean_20dbm_{key}_mv"] == pytest.approx(1e3 * QUIESCENT)
        assert values[f"top_gate_current_20dbm_{key}_ua"] == pytest.approx(1e6 * GATE_CURRENT)
    assert values["string_drop_2ua_v"] == pytest.approx(5.6)
    assert values["string_drop_5ma_v"] == pytest.approx(8.3)


def test_post_fails_on_a_missing_run(complete):
    (complete / "det_1g8.raw").unlink()
    result = run_post(complete)
    assert result.returncode != 0
    assert "threshold_v" not in result.stdout
    assert "margin_v" not in result.stdout


def test_post_fails_on_a_truncated_run(complete):
    path = complete / "det_0g9.raw"
    path.write_bytes(path.read_bytes()[:-800])
    result = run_post(complete)
    assert result.returncode != 0
    assert "threshold_v" not in result.stdout


def cut(vectors, stop):
    keep = vectors["time"] <= stop
    return {name: values[keep] for name, values in vectors.items()}


def test_post_fails_on_a_transient_that_stopped_before_20_dbm(complete):
    vectors = staircase(det_post.RUNS["0g9"], PEAKS, RISES)
    write_raw(complete / "det_0g9.raw", cut(vectors, 1.0e-6))
    result = run_post(complete)
    assert result.returncode != 0
    assert "threshold_v" not in result.stdout


def test_post_fails_on_a_transient_that_stopped_before_crossing(complete):
    vectors = staircase(det_post.RUNS["1g8"], PEAKS, [0.0] * 4 + [0.05])
    write_raw(complete / "det_1g8.raw", cut(vectors, 5.5e-6))
    result = run_post(complete)
    assert result.returncode != 0
    assert "threshold_v" not in result.stdout


def test_post_keeps_the_steps_before_a_stop(complete):
    vectors = staircase(det_post.RUNS["0g9"], PEAKS, RISES)
    write_raw(complete / "det_0g9.raw", cut(vectors, 5.0e-6))
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    assert "stopped" in result.stderr
    assert figures(result.stdout)["threshold_v"] == pytest.approx(CROSSING, rel=1e-3)


def test_post_prints_a_ceiling_and_its_failing_margin(complete):
    write_raw(complete / "det_0g9.raw",
              staircase(det_post.RUNS["0g9"], PEAKS, [0.05] * len(PEAKS)))
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert "threshold_0g9_v" not in values
    assert values["threshold_v"] == pytest.approx(2.8, rel=1e-3)
    assert values["margin_v"] == pytest.approx(2.8 - 2.9, rel=1e-3)
    assert "at or below" in result.stderr


def test_post_fails_when_the_string_leaks(complete):
    string_run(complete / "det_string_2ua.raw", 2e-6, 6.0, 0.4, stray=1e-6)
    result = run_post(complete)
    assert result.returncode != 0
    assert "string_drop_2ua_v" not in result.stdout


def deck_envelopes():
    """Each tone's PWL envelope in benches/det.sp as (time, value) pairs."""
    text = (ROOT / "benches" / "det.sp").read_text().replace("\n+", " ")
    found = {}
    for name, body in re.findall(r"^v(envelope\d) \S+ 0 pwl\(([^)]*)\)", text, re.M):
        words = body.split()
        found[name] = [(seconds(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
    return found


def seconds(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return float(match.group(1)) * {"u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}[match.group(2)]


def test_deck_staircases_match_the_post_script():
    print("checking the deck's staircases against the post script's step tables")
    envelopes = deck_envelopes()
    text = (ROOT / "benches" / "det.sp").read_text()
    stops = [seconds(stop) for stop in re.findall(r"^tran \S+ (\S+) 0 ", text, re.M)]
    for (key, setting), name in zip(det_post.RUNS.items(), ("envelope1", "envelope2")):
        points = envelopes[name]
        levels, step = setting["levels"], setting["step"]
        assert len(points) == 2 * len(levels)
        for index, dbm in enumerate(levels):
            (start, first), (end, second) = points[2 * index], points[2 * index + 1]
            assert first == second == pytest.approx(rf.peak_from_available(dbm), abs=1e-4)
            assert end == pytest.approx((index + 1) * step, abs=1e-12)
            assert start == pytest.approx(index * step + (1e-9 if index else 0), abs=1e-12)
        assert levels[0] == det_post.MARGIN_DBM
        assert stops[list(det_post.RUNS).index(key)] == pytest.approx(len(levels) * step)
        print(f"{key}: {levels} dBm, {step * 1e6:.2f} us a step")

    # The junction run holds the 1.8 GHz staircase's first step, 20 dBm
    match = re.search(r"^tran \S+ (\S+) (\S+) \S+\nwrite det_junctions.raw", text, re.M)
    stop, start = seconds(match.group(1)), seconds(match.group(2))
    assert stop == pytest.approx(det_post.JUNCTION_END)
    assert stop - start == pytest.approx(det_post.JUNCTION_WINDOW)
    assert det_post.JUNCTION_END <= det_post.RUNS["1g8"]["step"]


def junction_run(path, forward):
    """Every node of the case deck over the junction window, one nfet p-well forward-biased."""
    time = np.linspace(det_post.JUNCTION_END - det_post.JUNCTION_WINDOW, det_post.JUNCTION_END,
                       3001)
    ones = np.ones_like(time)
    write_raw(path, {"time": time, "v(ant)": 2.0 * ones, "v(xdut.mid)": 0 * ones,
                     "v(xdut.xcell.pw)": forward * np.sin(2 * math.pi * 1.8e9 * time),
                     "v(xdut.dnw)": 1.8 * ones, "v(vdd)": 1.8 * ones, "v(out)": 1.8 * ones,
                     "v(xdut.nw)": 1.8 * ones})


def test_post_prints_the_largest_junction_forward_bias(complete):
    (complete / "run.sp").write_text((ROOT / "tests" / "cases" / "junction_deck.sp").read_text())
    junction_run(complete / det_post.JUNCTION_RUN, 0.61)
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["junction_forward_max_v"] == pytest.approx(0.61, abs=2e-3)
    assert "xdut.xcell.xn1 body-source" in result.stderr
    assert "forward-biased past 0.5 V" in result.stderr


def test_post_leaves_out_the_junction_figure_without_its_run(complete):
    (complete / "run.sp").write_text((ROOT / "tests" / "cases" / "junction_deck.sp").read_text())
    result = run_post(complete)
    assert result.returncode == 0, result.stderr
    assert "junction_forward_max_v" not in result.stdout
    assert "not measured" in result.stderr
    assert "margin_v" in result.stdout


def test_post_leaves_out_the_junction_figure_on_a_missing_node(complete):
    (complete / "run.sp").write_text((ROOT / "tests" / "cases" / "junction_deck.sp").read_text())
    junction_run(complete / det_post.JUNCTION_RUN, 0.3)
    run = raw.read(complete / det_post.JUNCTION_RUN)
    vectors = {name: run.vectors[name] for name in run.names if name != "v(xdut.nw)"}
    write_raw(complete / det_post.JUNCTION_RUN, vectors)
    result = run_post(complete)
    assert "junction_forward_max_v" not in result.stdout
    assert "xdut.nw" in result.stderr


def test_post_leaves_out_a_threshold_bound_under_six_volts(complete):
    # Neither tone crosses; the 0.9 GHz staircase stops at 5.8 V, under the specification's 6 V
    quiet = [0.0] * len(PEAKS)
    write_raw(complete / "det_0g9.raw",
              staircase(det_post.RUNS["0g9"], PEAKS[:-1] + [5.8], quiet))
    write_raw(complete / "det_1g8.raw", staircase(det_post.RUNS["1g8"], PEAKS, quiet))
    result = run_post(complete)
    values = figures(result.stdout)
    assert "threshold_v" not in values
    assert "under 6.0 V" in result.stderr
    # The margin stays a lower bound, from the lower staircase's top
    assert values["margin_v"] == pytest.approx(5.8 - 2.8, rel=1e-3)

    # A staircase that reached 6.3 V bounds the threshold from above 6 V
    write_raw(complete / "det_0g9.raw", staircase(det_post.RUNS["0g9"], PEAKS, quiet))
    values = figures(run_post(complete).stdout)
    assert values["threshold_v"] == pytest.approx(6.3, rel=1e-3)
