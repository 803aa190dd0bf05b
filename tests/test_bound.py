# Zap bound tests

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import arm_netlist  # noqa: E402
import bound  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SLOPE = 0.1


def close(value):
    """Relative match; pytest.approx alone passes anything within 1e-12 farads."""
    return pytest.approx(value, rel=1e-6, abs=0)


def log(message):
    print(f"test_bound: {message}", flush=True)


# Made-up tables

def linear_table(gates=(0.0, 1.0, 2.0, 3.3), drains=(0, 1, 2, 3, 4, 5, 6), gate_ff_per_um=0.0):
    """Output curves I_D/W = 0.1 mA/um/V^2 x V_GS x V_DS, exact under linear interpolation."""
    return {
        "output": {"vgs_v": list(gates), "vds_v": list(drains),
                   "id_ma_per_um": [[SLOPE * g * d for d in drains] for g in gates]},
        "terminal_on_ff_per_um": {"gg": gate_ff_per_um},
        "terminal_off_ff_per_um": {"gg": gate_ff_per_um},
    }


def passive_table():
    return {"res_high_po": {"widths": [{"w_um": 0.35, "ohm_per_um": 1000.0, "end_ohm": 0.0}],
                            "sheet_ohm_sq": 350.0},
            "cap_mim_m3_1": {"ff_per_um2": 2.0, "dw_um": 0.0},
            "off": {"c_ds_ff_per_um": [1.0], "c_d_vss_ff_per_um": [0.1], "c_s_vss_ff_per_um": [0.2]}}


def two_device(top_width, top_feed, shunt_width, shunt_feed, wires=(0.0, 0.0, 0.0, 0.0)):
    """Top series device straight onto RX, one shunt device from RX to VSS."""
    return bound.Arm("hand", [bound.Device("m1", top_width, top_feed)],
                     [bound.Device("sh1", shunt_width, shunt_feed)], list(wires[:2]), list(wires[2:]))


# Hand-worked stacks

def test_two_device_stack_with_feeds_by_hand():
    # Both ratios 0.4 (R_k 15k, R_G 10k), C_k large, C_g zero. At ANT = 5 V:
    # shunt 6 mm: V_GS 0.4 x 5 = 2, I/W 0.2 mA/um = 0.1 x 2 x V_DS, so V_DS 1;
    # top 3 mm: lag 0.6 x 5 = 3, 0.4 mA/um = 0.1 V_GS (V_GS + 3), so V_GS 1, V_DS 4;
    # ANT = 1 + 1 + 3 = 5 V.
    feed = bound.Feed(15e3, 1.0, 10e3)
    walk = bound.bound(linear_table(), two_device(3000, feed, 6000, feed))
    log(f"feed stack: ANT {walk.ant:.4f} V, node 1 {walk.node1:.4f} V")
    assert walk.ant == pytest.approx(5.0, abs=1e-4)
    assert walk.node1 == pytest.approx(1.0, abs=1e-4)
    assert walk.lag == pytest.approx(3.0, abs=1e-4)
    top, shunt = walk.points
    assert (top.vgs, top.vds) == pytest.approx((1.0, 4.0), abs=1e-4)
    assert (shunt.vgs, shunt.vds) == pytest.approx((2.0, 1.0), abs=1e-4)


def test_two_device_stack_with_ideal_gates_and_wire_by_hand():
    # Shunt 4 mm at V_GS 3.3: 0.3 mA/um = 0.33 V_DS, V_DS 10/11, on 0.6 V of wire below it and
    # 0.3 V above; 0.3 V more between RX and the top source; top 6 mm with its gate at ANT and
    # 1 V of wire above: 0.2 = 0.1 V (V - 1), V_GS 2, V_DS 1; ANT = 1.2 + 10/11 + 1 + 1.
    arm = two_device(6000, None, 4000, None, wires=(1 / 1.2, 0.25, 0.25, 0.5))
    walk = bound.bound(linear_table(), arm)
    log(f"ideal stack: ANT {walk.ant:.4f} V")
    assert walk.rx == pytest.approx(0.9 + 10 / 11, abs=1e-4)
    assert walk.node1 == pytest.approx(1.2 + 10 / 11, abs=1e-4)
    assert walk.points[0].vgs == pytest.approx(2.0, abs=1e-4)
    assert walk.points[0].vds == pytest.approx(1.0, abs=1e-4)
    assert walk.ant == pytest.approx(3.2 + 10 / 11, abs=1e-4)


def test_feed_ratio_caps_at_the_table_gate_range():
    # Ratio 0.9 at ANT near 5 V asks 4.5 V of V_GS; the shunt takes 3.3 V and reports the rest
    feed = bound.Feed(1e3, 1.0, 9e3)
    walk = bound.bound(linear_table(), two_device(3000, bound.Feed(15e3, 1.0, 10e3), 6000, feed))
    shunt = walk.points[1]
    assert shunt.vgs == pytest.approx(bound.VGS_CAP)
    assert shunt.vgs_feed == pytest.approx(0.9 * walk.ant, abs=1e-6)


def test_two_device_stack_with_sag_and_gate_charge_by_hand():
    # Both feeds have (R_G + R_k) C_k = 420 ns, so 105 ns into the plateau s = 1 / (1 + 0.25) = 0.8;
    # C_g = C_k on both (10/3 fF/um). At ANT = 5 V:
    # shunt 6 mm, r = 17.5 / 21 = 5/6: V_G = 0.8 x 5/6 x (5 - 1 x V_GS) = V_GS gives V_GS 2, V_DS 1;
    # top 3 mm, r = 26.25 / 42 = 0.625: V_G = 0.8 x 0.625 x (5 - V_GS) = 1 + V_GS gives V_GS 1, V_G 2,
    # lag 3, and 0.4 mA/um = 0.1 x 1 x 4 V; ANT = 1 + 1 + 3 = 5 V.
    assert bound.SAG_TIME == pytest.approx(105e-9)
    table = linear_table(gate_ff_per_um=10 / 3)
    arm = two_device(3000, bound.Feed(15.75e3, 10e-12, 26.25e3), 6000, bound.Feed(3.5e3, 20e-12, 17.5e3))
    walk = bound.bound(table, arm)
    log(f"sagged stack: ANT {walk.ant:.4f} V, lag {walk.lag:.4f} V")
    assert walk.ant == pytest.approx(5.0, abs=1e-4)
    assert walk.node1 == pytest.approx(1.0, abs=1e-4)
    assert walk.lag == pytest.approx(3.0, abs=1e-4)
    top, shunt = walk.points
    assert (top.vgs, top.vds, top.gate) == pytest.approx((1.0, 4.0, 2.0), abs=1e-4)
    assert (shunt.vgs, shunt.vds) == pytest.approx((2.0, 1.0), abs=1e-4)

    # At the plateau's start, s = 1: shunt V_GS = 5 ANT / 11 and node 1 = 2 / V_GS = 4.4 / ANT; the top's
    # V_GS = (0.625 ANT - node 1) / 1.625 carries 0.4 mA/um = 0.1 V_GS (ANT - node 1), at ANT 4.51 V
    start = bound.bound(table, arm, time=0.0)
    log(f"sagged stack at the start: ANT {start.ant:.4f} V")
    vgs = (0.625 * start.ant - start.node1) / 1.625
    assert start.node1 == pytest.approx(4.4 / start.ant, abs=1e-4)
    assert start.points[0].vgs == pytest.approx(vgs, abs=1e-4)
    assert SLOPE * vgs * (start.ant - start.node1) == pytest.approx(0.4, abs=1e-4)
    assert start.ant == pytest.approx(4.507, abs=1e-3)


def test_fed_gate_sags_and_holds_gate_charge_by_hand():
    # r = 0.5, C_k = C_g = 10 pF, (R_G + R_k) C_k = 200 ns; 50 ns in, s = 1 / 1.25 = 0.8.
    # V_GS 1: V_G = 0.8 x 0.5 x (6 - 1) = 2; at the start 0.5 x 5 = 2.5.
    feed = bound.Feed(10e3, 10e-12, 10e3)
    assert bound.held(feed, 50e-9) == pytest.approx(0.8)
    assert bound.held(feed, 0.0) == pytest.approx(1.0)
    assert bound.fed_gate(6.0, feed, 10e-12, 1.0, 50e-9) == pytest.approx(2.0)
    assert bound.fed_gate(6.0, feed, 10e-12, 1.0, 0.0) == pytest.approx(2.5)
    assert bound.fed_gate(6.0, None, 10e-12, 1.0) == pytest.approx(6.0)
    # Source at 1 V: V_GS = (0.4 x 6 - 1) / (1 + 0.4) = 1, the same point as above
    assert bound.fed_vgs(6.0, feed, 10e-12, 1.0, 50e-9) == pytest.approx(1.0)
    # Charge held against the source, not VSS: a higher source leaves more of ANT on the gate
    assert bound.fed_gate(6.0, feed, 10e-12, 0.5, 50e-9) > bound.fed_gate(6.0, feed, 10e-12, 1.0, 50e-9)


def test_feed_sag_at_the_plateau_end():
    # (R_G + R_k) C_k four times SAG_TIME leaves 0.8 of the gate: a sag of 20%
    c_k = 4 * bound.SAG_TIME / 50e3
    device = bound.Device("m1", 100.0, bound.Feed(10e3, c_k, 40e3))
    figures = bound.feed_figures(linear_table(gate_ff_per_um=1.0), device, on_in_tx=False)
    assert figures.sag == pytest.approx(0.2)
    assert figures.ratio == pytest.approx(0.8)


def test_drop_and_saturation_known_answers():
    table = linear_table()
    assert bound.drop(table, 2.0, 0.3e-3) == pytest.approx(1.5)
    assert bound.drop(table, 1.0, 1e-3) == math.inf
    assert bound.saturated_vgs(table, 0.4e-3, 3.0) == pytest.approx(1.0, abs=1e-6)
    assert bound.saturated_vgs(table, 10e-3, 0.0) == math.inf


def test_committed_tables_give_the_first_cut_range():
    # Ideal gates on the first cut's widths: 5.9 to 8.7 V in the plan's hand estimate
    tables = bound.load_tables(ROOT / "tables")
    arm = bound.first_cut()
    figures = {c: bound.bound(tables[c], arm).ant for c in ("ss_cold", "ff_hot")}
    log(f"first cut: {figures}")
    assert 5.6 < figures["ss_cold"] < 6.1
    assert 8.4 < figures["ff_hot"] < 9.0


# Capacitance

def test_plate_and_ladder_by_hand():
    assert bound.plate(30e-12, 1.0) == close(0.18e-12)
    assert bound.plate(30e-12, 0.5) == close(0.045e-12)
    assert bound.ladder([1.0, 1.0], [1.0]) == pytest.approx([1.0, 1 / 3, 0.0])
    # Two 100 um devices: across 100 fF each, inner 30 fF, top drain 10 fF:
    # V1 = 100 / 230, input 10 + 100 (1 - 100/230) fF
    total, fractions = bound.off_stack(passive_table(), [100.0, 100.0])
    assert fractions[1] == pytest.approx(100 / 230)
    assert total == close((10 + 100 * 130 / 230) * 1e-15)


def test_capacitance_sum_with_plates_by_hand(monkeypatch):
    # One 100 um device in each stack, a 10 pF feed on the RX series gate, well chains of 0.3 pF.
    # An off single device presents 10 + 100 = 110 fF. RX mode: pads 200, detector 30, chain 300,
    # RX shunt 110, TX series 110, plate 60 at the on gate: 810 fF. TX mode: the plate sits at
    # the off gate's midpoint, 60 x 0.25: 200 + 30 + 300 + 110 + 110 + 15 = 765 fF.
    monkeypatch.setattr(bound, "rx_on_chain_c", lambda table, depth, width: 0.3e-12)
    feed = bound.Feed(1e3, 10e-12, 10e3)
    arm = bound.hand_arm("hand", [100.0], [100.0], [feed])
    tx = bound.TxArm([100.0], [0.0], [100.0], [0.0])
    modes = bound.antenna_capacitance(passive_table(), arm, tx)
    assert bound.PAD_C == close(100e-15) and bound.DETECTOR_C_ESTIMATE == close(30e-15)
    assert modes["rx"][0] == close(810e-15)
    assert modes["tx"][0] == close(765e-15)


def test_drawn_capacitors_weigh_by_fraction_squared(monkeypatch):
    monkeypatch.setattr(bound, "rx_on_chain_c", lambda table, depth, width: 0.0)
    arm = bound.hand_arm("hand", [100.0], [100.0])
    arm.loads = [(100e-15, ("ant",)), (100e-15, ("shunt_gate", 0)), (100e-15, ("vss",))]
    tx = bound.TxArm([100.0], [0.0], [100.0], [0.0])
    plain = bound.antenna_capacitance(passive_table(), bound.hand_arm("hand", [100.0], [100.0]), tx)
    loaded = bound.antenna_capacitance(passive_table(), arm, tx)
    # RX mode: ANT 100 and the off shunt gate at one half, 25; TX mode: ANT only
    assert loaded["rx"][0] - plain["rx"][0] == close(125e-15)
    assert loaded["tx"][0] - plain["tx"][0] == close(100e-15)


# Return loss and the spiral window

def test_susceptance_limit_and_return_loss():
    g = bound.susceptance_limit(10.0)
    assert g == close(1 / 75)
    # b = B Z0 = 2/3 is exactly 10 dB
    omega = 2 * math.pi * 1.8e9
    assert bound.return_loss_db((2 / 3) / (omega * 50), 1.8e9) == close(10.0)
    assert bound.return_loss_db(2e-12, 1.8e9) < bound.return_loss_db(1e-12, 1.8e9)


def test_spiral_window_by_hand():
    # C_TX 1 pF: L >= 1/(w1 (w1 1p + 1/75)), w1 = 5.655e9: 1/(5.655e9 x 18.99e-3) = 9.31 nH.
    # C_RX 1.5 pF: L <= 1/(w2 (w2 1.5p - 1/75)), w2 = 11.31e9: 1/(11.31e9 x 3.63e-3) = 24.4 nH.
    low, high = bound.spiral_window([1.5e-12, 1.0e-12])
    assert low * 1e9 == pytest.approx(9.31, abs=0.01)
    assert high * 1e9 == pytest.approx(24.4, abs=0.1)
    assert bound.spiral_window([1.0e-12, 1.5e-12]) == close((low, high))
    # The plan's feasibility arm, 1.62 and 0.99 pF: 9.3 to 17.8 nH
    low, high = bound.spiral_window([0.99e-12, 1.62e-12])
    assert (low * 1e9, high * 1e9) == pytest.approx((9.34, 17.72), abs=0.02)


def test_window_closes_at_the_balanced_limit():
    # Balanced modes: 3 C <= 3 g / w1 = 7.07 pF, so C <= 2.36 pF
    value, limit = bound.window_condition(2.0e-12, 1.0e-12)
    assert value == close(7.0e-12)
    assert limit == close(3 / 75 / (2 * math.pi * 0.9e9))
    for c, opens in ((2.35e-12, True), (2.37e-12, False)):
        low, high = bound.spiral_window([c, c])
        assert (low <= high) is opens
        assert (bound.window_condition(c, c)[0] <= limit) is opens


def test_window_of_small_capacitance_has_no_upper_limit():
    low, high = bound.spiral_window([0.5e-12])
    assert high == math.inf and low > 0


# Spiral branch and return loss

def test_branch_admittance_by_hand():
    # R 10 ohm, L 10 nH and C 10 pF in series from ANT to VSS, beside 100 ohm straight to VSS
    f = 1e9
    omega = 2 * math.pi * f
    elements = [("r", "ant", "a", 10.0), ("l", "b", "a", 10e-9), ("c", "b", "0", 10e-12), ("r", "0", "ant", 100.0)]
    expected = 1 / (10 + 1j * omega * 10e-9 + 1 / (1j * omega * 10e-12)) + 1 / 100
    assert bound.branch_admittance(elements, f) == pytest.approx(expected, rel=1e-9)


def test_shunt_return_loss_by_hand():
    # y = 1: Gamma = 1/3, 9.54 dB; a pure susceptance agrees with return_loss_db
    assert bound.shunt_return_loss_db(1 / 50) == pytest.approx(20 * math.log10(3))
    omega = 2 * math.pi * 1.8e9
    assert bound.shunt_return_loss_db(1j * omega * 1e-12) == close(bound.return_loss_db(1e-12, 1.8e9))
    # An inductive branch cancels the capacitance: C of 1 pF and L resonant at 1.8 GHz match
    resonant = 1j * omega * 1e-12 + 1 / (1j * omega / (omega ** 2 * 1e-12))
    assert bound.shunt_return_loss_db(resonant + 1e-9) > 60


KIT_SPIRAL = """* test spiral
.subckt sky130_fd_pr__ind_test a b ct sub
R1 a n1 r='2'
L1 n1 ct l=2.5e-9
L2 ct b l=2.5e-9
C1 a sub c='100e-15'
.ends sky130_fd_pr__ind_test
"""


def spiral_folder(tmp_path, kit_text=KIT_SPIRAL):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "sky130_fd_pr__ind_test.model.spice").write_text(kit_text)
    folder = netlist_folder(tmp_path / "ip", change=(
        "xtx ANT TX gt VSS txarm\n",
        "xtx ANT TX gt VSS txarm\nxspiral ANT cold centre VSS sky130_fd_pr__ind_test\n"
        "xblock cold VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100\n"))
    return folder, kit


def test_spiral_branch_from_the_netlist_by_hand(tmp_path):
    # 5 nH and 2 ohm to a 20 pF MIM (2 fF/um^2), 100 fF from ANT to VSS inside the model
    folder, kit = spiral_folder(tmp_path)
    branch = bound.Netlist(folder).match(passive_table(), kit)
    assert branch.spiral == "xspiral"
    assert branch.inductance == close(5e-9)
    assert branch.behind == ["xblock"]
    f = 0.9e9
    omega = 2 * math.pi * f
    expected = 1j * omega * 100e-15 + 1 / (2 + 1j * omega * 5e-9 + 1 / (1j * omega * 20e-12))
    assert bound.branch_admittance(branch.elements, f) == pytest.approx(expected, rel=1e-9)


def test_netlist_without_spiral_has_no_branch(tmp_path):
    assert bound.Netlist(netlist_folder(tmp_path / "ip")).match(passive_table(), tmp_path) is None


def test_missing_kit_spiral_model_raises(tmp_path):
    folder, kit = spiral_folder(tmp_path)
    with pytest.raises(bound.BoundError, match="missing"):
        bound.Netlist(folder).match(passive_table(), tmp_path / "none")


def test_garbled_kit_spiral_model_raises(tmp_path):
    folder, kit = spiral_folder(tmp_path, KIT_SPIRAL.replace("l=2.5e-9", "l=two", 1))
    with pytest.raises(bound.BoundError, match="not a number"):
        bound.Netlist(folder).match(passive_table(), kit)


# Worst-corner picks in both orders

@pytest.mark.parametrize("values", [{"tt": 5.0, "ff_hot": 6.0}, {"ff_hot": 6.0, "tt": 5.0}])
def test_worst_picks_in_either_order(values):
    assert bound.worst(values) == ("ff_hot", 6.0)
    assert bound.worst(values, pick=min) == ("tt", 5.0)


def feed_walk(values):
    points = [bound.Operating(bound.Device("m1", 1.0), "top", 1.0, 9.0, 1.0, 1.0)]
    points += [bound.Operating(bound.Device(name, 1.0), "series", 1.0, value, 1.0, 1.0) for name, value in values]
    return bound.Walk(points, 0.0, 0.0, 0.0, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_feed_vgs_in_either_order(order):
    # Start and end walks with each device higher in a different one; the top's figure is left out
    walks = [feed_walk([("m2", 3.9), ("m3", 2.0)]), feed_walk([("m2", 3.1), ("m3", 3.7)])][::order]
    assert bound.highest_feed_vgs(walks) == {"m2": pytest.approx(3.9), "m3": pytest.approx(3.7)}


def test_worst_of_nothing_raises():
    with pytest.raises(bound.BoundError):
        bound.worst({})


# Missing or garbled tables

def write_tables(folder, table):
    for corner in bound.CORNER_NAMES:
        (folder / f"kit_{corner}.json").write_text(json.dumps(table) if isinstance(table, dict) else table)
    return folder


def test_missing_tables_raise(tmp_path):
    with pytest.raises(bound.BoundError, match="missing"):
        bound.load_tables(tmp_path)


def test_garbled_table_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="not JSON"):
        bound.load_tables(write_tables(tmp_path, "{\"output\": "))


def test_table_without_output_raises(tmp_path):
    table = json.loads((ROOT / "tables" / "kit_tt.json").read_text())
    del table["output"]
    with pytest.raises(bound.BoundError, match="output"):
        bound.load_tables(write_tables(tmp_path, table))


def test_ragged_output_grid_raises(tmp_path):
    table = json.loads((ROOT / "tables" / "kit_tt.json").read_text())
    table["output"]["id_ma_per_um"][3] = table["output"]["id_ma_per_um"][3][:-1]
    with pytest.raises(bound.BoundError, match="output"):
        bound.load_tables(write_tables(tmp_path, table))


def test_tables_without_low_gate_voltages_raise():
    # A top device that needs V_GS below the table's lowest 1.8 V must not be extrapolated
    table = linear_table(gates=(1.8, 3.3))
    with pytest.raises(bound.BoundError, match="extend"):
        bound.saturated_vgs(table, 0.1e-3, 0.0)


def test_committed_tables_reach_below_the_top_device():
    tables = bound.load_tables(ROOT / "tables")
    for corner, table in tables.items():
        assert table["output"]["vgs_v"][0] <= 1.0, corner


def test_committed_tables_reach_5_v_of_drain():
    # The top device drops about 3 V beyond its V_GS at the plateau's end
    tables = bound.load_tables(ROOT / "tables")
    for corner, table in tables.items():
        assert table["output"]["vds_v"][-1] >= 5.0, corner
        assert len(table["output"]["id_ma_per_um"][0]) == len(table["output"]["vds_v"]), corner


# Netlists

CELLS = """* test netlists
.subckt top ANT TX RX TXEN VDD VSS
xcore ANT RX gs gsh VDD VSS core
xtx ANT TX gt VSS txarm
xdrive gs TXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrivesh gsh TXEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top

.subckt core ANT RX G GSH VDD VSS
* series stack
xm1 d1 f1 n1 n1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 m=30
xm2 n1 f2 s2 s2 sky130_fd_pr__nfet_01v8 w=100 nf=20
+ l=0.15 m=20
xsh RX fh VSS VSS sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 m=15
rw1 ANT d1 0.1
rw2 s2 RX 0.2
rw3 s2 RX 0.2
xcf1 ANT n1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* feeds
xck1 ANT k1 sky130_fd_pr__cap_mim_m3_1 w=100 l=50
cpk1 k1 VSS 60f
xrk1 k1 f1 VSS sky130_fd_pr__res_high_po w=0.35 l=1
xrg1 G f1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
xck2 ANT k2 sky130_fd_pr__cap_mim_m3_1 w=100 l=50
xrk2 k2 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xrg2 G f2 VSS sky130_fd_pr__res_high_po w=0.35 l=20
xckh ANT kh sky130_fd_pr__cap_mim_m3_1 w=100 l=50
xrkh kh fh VSS sky130_fd_pr__res_high_po w=0.35 l=3
xrgh GSH fh VSS sky130_fd_pr__res_high_po w=0.35 l=8
.ends core

.subckt txarm ANT TX G VSS
xt1 ANT g1 TX TX sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 m=5
xrt1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xt2 TX g2 VSS VSS sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 m=3
xrt2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends txarm
"""


def netlist_folder(folder, text=CELLS, drop=(), change=None):
    lines = [line for line in text.splitlines() if not any(line.startswith(name + " ") for name in drop)]
    text = "\n".join(lines) + "\n"
    if change:
        text = text.replace(*change)
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(text)
    return folder


def test_netlist_reader_known_answers(tmp_path):
    netlist = bound.Netlist(netlist_folder(tmp_path / "ip"))
    arm, tx = netlist.arm(passive_table())
    assert [d.width for d in arm.series] == [3000.0, 2000.0]
    assert [d.width for d in arm.shunt] == [1500.0]
    # Two 0.2 ohm wires in parallel below the stack
    assert arm.series_wires == pytest.approx([0.1, 0.0, 0.1])
    assert arm.shunt_wires == pytest.approx([0.0, 0.0])
    feeds = [value for d in arm.series + arm.shunt for value in (d.feed.r_k, d.feed.c_k, d.feed.r_g)]
    assert feeds == close([1e3, 10e-12, 40e3, 2e3, 10e-12, 20e3, 3e3, 10e-12, 8e3])
    assert arm.feed_forward == close([200e-15, 0.0])
    assert not arm.missing
    # The drawn plate stands for the first feed's MIM; the others' plates are added
    assert sorted(role for _, role in arm.mims) == [("series_gate", 1), ("series_node", 0), ("shunt_gate", 0)]
    assert [(value, role) for value, role in arm.loads] == [(close(60e-15), ("series_gate", 0))]
    assert (tx.series, tx.shunt) == ([500.0], [300.0])


def test_stacked_mim_adds_to_the_one_beneath(tmp_path):
    # Two stacked halves of 100 x 25 give the 10 pF of one 100 x 50
    halves = ("xck2 ANT k2 sky130_fd_pr__cap_mim_m3_1 w=100 l=50",
              "xck2 ANT k2 sky130_fd_pr__cap_mim_m3_1 w=100 l=25\n"
              "xck2s k2 ANT sky130_fd_pr__cap_mim_m3_2 w=100 l=25")
    arm, _ = bound.Netlist(netlist_folder(tmp_path / "ip", change=halves)).arm(passive_table())
    print(f"bound test: stacked C_k {arm.series[1].feed.c_k * 1e12:.2f} pF", flush=True)
    assert arm.series[1].feed.c_k == close(10e-12)


def test_stacked_mim_without_a_partner_raises(tmp_path):
    alone = ("xck2 ANT k2 sky130_fd_pr__cap_mim_m3_1 w=100 l=50",
             "xck2 ANT k2 sky130_fd_pr__cap_mim_m3_2 w=100 l=50")
    with pytest.raises(bound.BoundError, match="beneath"):
        bound.Netlist(netlist_folder(tmp_path / "ip", change=alone))


def test_netlist_without_feeds_prints_ideal_gates(tmp_path):
    folder = netlist_folder(tmp_path / "ip", drop=("xck1", "xck2", "xckh", "xrk1", "xrk2", "xrkh", "cpk1"))
    arm, _ = bound.Netlist(folder).arm(passive_table())
    assert len(arm.missing) == 3
    assert all(d.feed is None for d in arm.series + arm.shunt)


def test_netlist_without_shunt_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="RX shunt"):
        bound.Netlist(netlist_folder(tmp_path / "ip", drop=("xsh",)))


def test_netlist_without_series_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="RX series"):
        bound.Netlist(netlist_folder(tmp_path / "ip", drop=("xm2",)))


def test_missing_netlists_raise(tmp_path):
    with pytest.raises(bound.BoundError, match="no .spice"):
        bound.Netlist(tmp_path / "none")


def test_garbled_netlist_values_raise(tmp_path):
    folder = netlist_folder(tmp_path / "a", change=("xcf1 ANT n1 sky130_fd_pr__cap_mim_m3_1 w=10",
                                                     "xcf1 ANT n1 sky130_fd_pr__cap_mim_m3_1 w=ten"))
    with pytest.raises(bound.BoundError, match="w=ten"):
        bound.Netlist(folder).arm(passive_table())
    with pytest.raises(bound.BoundError, match="not a number"):
        bound.Netlist(netlist_folder(tmp_path / "b", change=("rw1 ANT d1 0.1", "rw1 ANT d1 zero")))


def test_feed_without_a_gate_return_raises(tmp_path):
    folder = netlist_folder(tmp_path / "ip", drop=("xrg1",))
    with pytest.raises(bound.BoundError, match="no resistor"):
        bound.Netlist(folder).arm(passive_table())


def test_number_suffixes():
    assert arm_netlist.number("10f") == close(1e-14)
    assert arm_netlist.number("1.5Meg") == pytest.approx(1.5e6)
    assert arm_netlist.number("2m") == pytest.approx(2e-3)
    with pytest.raises(bound.BoundError):
        arm_netlist.number("ten")


# Bench figures of a run

def run_folder(folder, esd, sp):
    """A signoff run folder whose esd and sp benches printed these figures, {corner: value}."""
    for corner, value in esd.items():
        path = folder / "spec" / "esd" / corner
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"esd: 1000 points\nant_max_v = {value}\npair_max_v = 3.1\n")
    for corner, (rx, tx) in sp.items():
        path = folder / "spec" / "sp" / corner
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"ant_rl_rx_db = {rx}\nant_rl_tx_db = {tx}\n")
    return folder


def test_run_figures_by_corner(tmp_path):
    folder = run_folder(tmp_path, {"tt": 5.5, "ff_hot": 7.25}, {"tt": (8.0, 6.5)})
    esd = bound.read_run(folder, "esd")
    assert esd["tt"]["ant_max_v"] == 5.5
    assert esd["ff_hot"]["ant_max_v"] == 7.25
    assert bound.run_figure(esd, "ss_cold", "ant_max_v") is None
    sp = bound.read_run(folder, "sp")
    assert (sp["tt"]["ant_rl_rx_db"], sp["tt"]["ant_rl_tx_db"]) == (8.0, 6.5)


def test_missing_or_empty_run_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="no esd runs"):
        bound.read_run(tmp_path, "esd")
    path = tmp_path / "spec" / "esd" / "tt"
    path.mkdir(parents=True)
    (path / "post.log").write_text("esd: transient stopped early\n")
    with pytest.raises(bound.BoundError, match="no figures"):
        bound.read_run(tmp_path, "esd")


# Whole print

def test_print_on_the_committed_tables(tmp_path, capsys):
    folder = netlist_folder(tmp_path / "ip")
    assert bound.main(["--tables", str(ROOT / "tables"), "--netlists", str(folder)]) == 0
    text = capsys.readouterr().out
    for part in ("== first cut", "== feasibility arm", "== stacked shunt", "== chosen (ip/)", "== summary",
                 "no run folder given", "no kit spiral at ANT"):
        assert part in text
    log("printed every candidate")


def test_print_against_a_run(tmp_path, capsys):
    folder = netlist_folder(tmp_path / "ip")
    run = run_folder(tmp_path / "run", {"tt": 1.0, "ss_hot": 2.0, "ss_cold": 3.0, "ff_hot": 4.0}, {"tt": (8.0, 6.5)})
    assert bound.main(["--tables", str(ROOT / "tables"), "--netlists", str(folder), "--run", str(run)]) == 0
    text = capsys.readouterr().out
    assert "against the esd bench of" in text
    rows = {line.split()[0]: line.split() for line in text.splitlines()
            if line.split() and line.split()[0] in bound.CORNER_NAMES}
    for corner, figure in (("tt", 1.0), ("ff_hot", 4.0)):
        bench, end, difference = float(rows[corner][1]), float(rows[corner][2]), float(rows[corner][3])
        assert bench == figure
        assert difference == pytest.approx(end - figure, abs=0.011)
    log("compared with the run's figures")
