"""Known answers for the junction check and the netlist reader."""

from pathlib import Path

import numpy as np
import pytest

from measure import junctions, netlist, raw

CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "junction_deck.sp"
TIME = np.linspace(0, 1e-6, 20001)
TONE = np.sin(2 * np.pi * 1.8e9 * TIME)


def write_raw(path, vectors):
    """Write vectors (time first) as an ngspice binary raw file."""
    names = list(vectors)
    lines = ["Title: junction test", "Date: today", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}")
    lines.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\n").encode() + table.tobytes())


def case_vectors(body=0.0, nwell=1.8):
    """Waveforms of the case deck's nodes.

    The nfet's p-well swings 0.45 V about 0.2 V over a source at 0 V (0.65 V forward at the
    crest) and stays 1.35 V or more under its drain at 2 V. The pfet's drain sits 0.3 V above
    its n-well, its source on the n-well.
    """
    ones = np.ones_like(TIME)
    return {
        "time": TIME,
        "v(ant)": 2.0 * ones,
        "v(xdut.mid)": 0.0 * ones,
        "v(xdut.xcell.pw)": body + 0.2 + 0.45 * TONE,
        "v(xdut.dnw)": 1.8 * ones,
        "v(vdd)": 1.8 * ones,
        "v(out)": 2.1 * ones,
        "v(xdut.nw)": nwell * ones,
    }


def checked(tmp_path, vectors):
    path = tmp_path / "case.raw"
    write_raw(path, vectors)
    found = junctions.listed(netlist.simulated_netlists(DECK))
    rows = junctions.forward(raw.read(path), found)
    for row in rows[:3]:
        print(f"junction test: {junctions.describe(row)}")
    return rows


def test_every_junction_is_listed_with_its_polarity():
    print("listing the case deck's junctions")
    found = junctions.listed(netlist.simulated_netlists(DECK))
    assert sorted(found) == sorted([
        ("xdut.xcell.xn1", "body-source", "xdut.xcell.pw", "xdut.mid"),
        ("xdut.xcell.xn1", "body-drain", "xdut.xcell.pw", "ant"),
        ("xdut.xcell.xpw1", "pwell-deepnwell", "xdut.xcell.pw", "xdut.dnw"),
        ("xdut.xcell.xsub", "substrate-deepnwell", "0", "xdut.dnw"),
        ("xdut.xp1", "source-body", "vdd", "xdut.nw"),
        ("xdut.xp1", "drain-body", "out", "xdut.nw"),
    ])


def test_forward_bias_of_an_nfet_and_a_pfet(tmp_path):
    rows = checked(tmp_path, case_vectors())
    bias = {(row[1], row[2]): row[0] for row in rows}
    assert bias[("xdut.xcell.xn1", "body-source")] == pytest.approx(0.65, abs=1e-3)
    assert bias[("xdut.xcell.xn1", "body-drain")] == pytest.approx(-1.35, abs=1e-3)
    assert bias[("xdut.xp1", "drain-body")] == pytest.approx(0.3, abs=1e-9)
    assert bias[("xdut.xp1", "source-body")] == pytest.approx(0.0, abs=1e-9)
    assert bias[("xdut.xcell.xpw1", "pwell-deepnwell")] == pytest.approx(-1.15, abs=1e-3)
    assert bias[("xdut.xcell.xsub", "substrate-deepnwell")] == pytest.approx(-1.8, abs=1e-9)
    assert rows[0][1:3] == ("xdut.xcell.xn1", "body-source")


def test_reversed_junctions_do_not_count(tmp_path):
    # The nfet's p-well 1 V under its source and the pfet's n-well above its drain
    rows = checked(tmp_path, case_vectors(body=-1.7, nwell=2.5))
    assert rows[0][0] < 0
    bias = {(row[1], row[2]): row[0] for row in rows}
    assert bias[("xdut.xcell.xn1", "body-source")] == pytest.approx(-1.05, abs=1e-3)
    assert bias[("xdut.xp1", "drain-body")] == pytest.approx(-0.4, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_three_in_both_orders(order):
    print(f"ranking junctions, order {order}")
    ones = np.ones_like(TIME)
    vectors = {"time": TIME, "v(a)": 0.62 * ones, "v(b)": 0.41 * ones, "v(c)": 0.55 * ones,
               "v(d)": 0.12 * ones, "v(e)": -0.3 * ones}
    run = raw.Raw("t", "Transient Analysis", list(vectors), vectors)
    found = [(f"x{node}", "anode-cathode", node, "0") for node in "abcde"][::order]
    rows = junctions.forward(run, found)
    assert [row[1] for row in rows[:3]] == ["xa", "xc", "xb"]
    assert [row[0] for row in rows[:3]] == pytest.approx([0.62, 0.55, 0.41])


def test_window_leaves_out_what_lies_before_it():
    # 0.8 V forward only in the first half
    vectors = {"time": TIME, "v(a)": np.where(TIME < 0.5e-6, 0.8, 0.1)}
    run = raw.Raw("t", "Transient Analysis", list(vectors), vectors)
    found = [("xa", "anode-cathode", "a", "0")]
    assert junctions.forward(run, found)[0][0] == pytest.approx(0.8)
    assert junctions.forward(run, found, 0.6e-6, 1e-6)[0][0] == pytest.approx(0.1)
    with pytest.raises(raw.RawError):
        junctions.forward(run, found, 0.6e-6, 2e-6)


def test_missing_node_fails(tmp_path):
    vectors = case_vectors()
    del vectors["v(xdut.nw)"]
    with pytest.raises(raw.RawError, match="xdut.nw"):
        checked(tmp_path, vectors)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, case_vectors())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(path)


def test_device_without_a_rule_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\n.subckt s a b\nx1 a b sky130_fd_pr__npn_05v5 area=1\n.ends s\n"
                    "xdut a b s\n.end\n")
    with pytest.raises(netlist.NetlistError, match="npn"):
        junctions.listed([deck])


def test_missing_subcircuit_and_instance_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\n.subckt s a b\nx1 a b inner\n.ends s\nxdut a b s\n.end\n")
    with pytest.raises(netlist.NetlistError, match="inner"):
        junctions.listed([deck])
    with pytest.raises(netlist.NetlistError, match="xnone"):
        junctions.listed([deck], "xnone")


def test_control_blocks_are_skipped(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("t\n.subckt s a b\nx1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends s\n"
                    ".control\nxfake a b nowhere\n.endc\nxdut a 0 s\n.end\n")
    assert junctions.listed([deck]) == [("xdut.x1", "body-source", "0", "0"),
                                        ("xdut.x1", "body-drain", "0", "a")]


def test_simulated_netlists_follow_the_deck(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    (tmp_path / "core.spice").write_text(".subckt core a b\n.ends\n")
    (tmp_path / "cells.spice").write_text('.include "core.spice"\n.subckt top a\n.ends\n')
    (tmp_path / "run.sp").write_text(f"deck\n.include {kit}/models.spice\n.include cells.spice\n.end\n")
    found = [Path(p).name for p in netlist.simulated_netlists(tmp_path / "run.sp")]
    print(f"junction test: netlists {found}", flush=True)
    assert found == ["run.sp", "cells.spice", "core.spice"]


def test_simulated_netlists_fail_on_a_missing_include(tmp_path):
    (tmp_path / "run.sp").write_text("deck\n.include nowhere.spice\n.end\n")
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.simulated_netlists(tmp_path / "run.sp")


def test_window_allows_the_first_point_a_little_late():
    # ngspice's first saved point after tstart lies a few picoseconds past it
    time = np.linspace(1.0e-6 + 15e-12, 1.3e-6, 1001)
    vectors = {"time": time, "v(a)": np.full_like(time, 0.3)}
    run = raw.Raw("t", "Transient Analysis", list(vectors), vectors)
    found = [("xa", "anode-cathode", "a", "0")]
    assert junctions.forward(run, found, 1.0e-6, 1.3e-6)[0][0] == pytest.approx(0.3)
    with pytest.raises(raw.RawError):
        junctions.forward(run, found, 0.9e-6, 1.3e-6)
