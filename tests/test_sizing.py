# Sizing rule tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import sizing  # noqa: E402


# Worst-corner picks in both orders

@pytest.mark.parametrize("values", [{"ss_hot": 2.0, "ff_hot": 1.0}, {"ff_hot": 1.0, "ss_hot": 2.0}])
def test_worst_picks_largest_in_either_order(values):
    assert sizing.worst(values) == ("ss_hot", 2.0)


@pytest.mark.parametrize("values", [{"ss_hot": 2.0, "ff_hot": 1.0}, {"ff_hot": 1.0, "ss_hot": 2.0}])
def test_worst_picks_smallest_in_either_order(values):
    assert sizing.worst(values, pick=min) == ("ff_hot", 1.0)


def test_worst_of_nothing_raises():
    with pytest.raises(sizing.SizingError):
        sizing.worst({})


# Known answers

def test_series_loss_round_trip():
    # 10 ohm between two 50 ohm ports loses 20 log10(1.1) dB
    assert sizing.loss_db_series(10.0) == pytest.approx(20 * math.log10(1.1))
    assert sizing.series_resistance_for_loss(20 * math.log10(1.1)) == pytest.approx(10.0)


def test_shunt_c_loss_and_s11():
    frequency = 1.8e9
    capacitance = sizing.shunt_c_for_loss(0.35, frequency)
    x = 2 * math.pi * frequency * capacitance * 50 / 2
    assert 10 * math.log10(1 + x * x) == pytest.approx(0.35)
    assert sizing.s11_db_shunt_c(capacitance, frequency) < -10


def test_tx_peak_voltage():
    assert sizing.TX_PEAK_V == pytest.approx(3.162, abs=1e-3)


def test_stack_without_parasitics_shares_equally():
    shares = sizing.stack_shares([1.0] * 5, [0.0] * 5, [0.0] * 5)
    assert shares == pytest.approx([0.2] * 5)


def test_two_device_stack_by_hand():
    # Top C=1 over node with C_node=1 and bottom C=1: V1 = 1/3, shares 2/3 and 1/3
    shares = sizing.stack_shares([1.0, 1.0], [1.0, 0.0], [0.0, 0.0])
    assert shares == pytest.approx([2 / 3, 1 / 3])


def test_graded_feed_forward_equalises():
    feed = sizing.graded_feed_forward(5, 0.1)
    assert feed == pytest.approx([1.0, 0.6, 0.3, 0.1, 0.0])
    shares = sizing.stack_shares([1.0] * 5, [0.1] * 5, feed)
    assert shares == pytest.approx([0.2] * 5)
    bare = sizing.stack_shares([1.0] * 5, [0.1] * 5, [0.0] * 5)
    assert bare[0] > bare[-1]


def test_units_round_up():
    assert sizing.units(1846.0) == 19
    assert sizing.units(1900.0) == 19
    assert sizing.units(10.0) == 1


def test_nice_rounding_directions():
    assert sizing.nice(7.2e3) == pytest.approx(8e3)
    assert sizing.nice_down(7.2e3) == pytest.approx(6e3)
    assert sizing.nice(5e3) == pytest.approx(5e3)


def output_table():
    vgs = [1.8, 3.0]
    vds = [0.0, 1.0, 2.0, 3.0]
    return {"output": {"vgs_v": vgs, "vds_v": vds,
                       "id_ma_per_um": [[0.0, 0.2, 0.3, 0.35], [0.0, 0.5, 0.8, 1.0]]}}


def test_drain_current_and_inverse():
    table = output_table()
    assert sizing.drain_current_per_um(table, 3.0, 0.5) == pytest.approx(0.25e-3)
    assert sizing.vds_for_current(table, 3.0, 0.65e-3) == pytest.approx(1.5)
    assert sizing.vds_for_current(table, 3.0, 2e-3) == math.inf


# Missing or garbled tables

def test_missing_tables_raise(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.load_tables(tmp_path)


def test_garbled_table_raises(tmp_path):
    for corner in sizing.CORNER_NAMES:
        (tmp_path / f"kit_{corner}.json").write_text("{\"ron\": ")
    with pytest.raises(sizing.SizingError):
        sizing.load_tables(tmp_path)


def test_table_without_a_key_raises(tmp_path):
    for corner in sizing.CORNER_NAMES:
        (tmp_path / f"kit_{corner}.json").write_text(json.dumps({"ron": {}}))
    with pytest.raises(sizing.SizingError):
        sizing.load_tables(tmp_path)


# Drawing rules

def test_units_nearest():
    assert sizing.units_nearest(1529.0) == 15
    assert sizing.units_nearest(1213.0) == 12
    assert sizing.units_nearest(1550.0) == 16
    assert sizing.units_nearest(10.0) == 1


def test_resistor_drawing_known_answers():
    table = {"res_high_po": {"sheet_ohm_sq": 350.0,
                             "widths": [{"w_um": 0.35, "ohm_per_um": 1000.0, "end_ohm": 1000.0}]}}
    assert sizing.resistor_length(table, 50e3) == pytest.approx(50.0)
    assert sizing.resistance(table, 0.35, 50.0) == pytest.approx(50e3)
    assert sizing.resistance_fit(table, 0.35, 50.0) == pytest.approx(51e3)
    with pytest.raises(sizing.SizingError):
        sizing.resistance_fit(table, 0.69, 50.0)


def test_resistor_drawing_by_the_fit():
    # 300 ohm of ends and 200 ohm/um at w=1.41: 1 kohm is 3.5 um long
    table = {"res_high_po": {"sheet_ohm_sq": 350.0,
                             "widths": [{"w_um": 1.41, "ohm_per_um": 200.0, "end_ohm": 300.0}]}}
    assert sizing.resistor_length_fit(table, 1e3, 1.41) == pytest.approx(3.5)
    with pytest.raises(sizing.SizingError):
        sizing.resistor_length_fit(table, 1e3, 0.35)
    with pytest.raises(sizing.SizingError):
        sizing.resistor_length_fit(table, 350.0, 1.41)
    report = sizing.Report()
    report.resistor(table, "seldrv", "R_sel", "seldrv.select_resistor", 1e3, "rule")
    row = report.rows[0]
    assert row["value"] == pytest.approx(1.0)
    assert row["fit_w_um"] == pytest.approx(1.41)
    assert "w=1.41 l=3.5 " in row["rule"]


def test_mim_drawing_known_answers():
    table = {"cap_mim_m3_1": {"ff_per_um2": 2.0, "dw_um": 0.15}}
    assert sizing.mim_side(table, 395e-15) == pytest.approx(14.1)
    assert sizing.mim_side(table, 10e-12, whole=True) == pytest.approx(70.0)
    assert sizing.mim_capacitance(table, 10.0) == pytest.approx(200e-15)
    assert sizing.mim_capacitance(table, 10.0, edge=True) == pytest.approx(2 * 10.15 ** 2 * 1e-15)


def test_unreachable_value_is_null_in_json():
    report = sizing.Report()
    report.size("zap", "ANT plateau", math.inf, "V", "cannot carry the current")
    report.size("rx_series", "depth", 5, "", "share", "rx_series.depth")
    rows = report.json("tables")["rows"]
    assert rows[0]["value"] is None
    assert rows[1] == {"block": "rx_series", "size": "depth", "value": 5, "unit": "", "rule": "share",
                       "key": "rx_series.depth", "kind": "size"}
