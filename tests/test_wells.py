"""Well-diode settings of the transient benches."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "wells", Path(__file__).resolve().parents[1] / "benches" / "wells.py")
wells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wells)

# Junction figures of the kit's pw2dn and ps2dn cards, typed in
PW2DN = {"pb": 0.58758, "tpb": 0.0025003, "mj": 0.33982,
         "php": 0.5348, "tphp": 0.001675, "mjsw": 0.23357}
PS2DN = {"pb": 0.5348, "tpb": 0.0025003, "mj": 0.49,
         "php": 0.5348, "tphp": 0.001675, "mjsw": 0.20024}
REFERENCE = 30.0
CARD = """
.subckt other a c
.model diodeint d
+ pb = 0.9 mj = 0.5
.ends other
.subckt sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
Ddiode a c diodeint area = {area} pj = {perim}
.model diodeint d
+ level = 3
+ cj = {sw_pw_dnw_cj*1e-12}
+ mj = 0.33982
+ pb = 0.58758
*
+ mjsw = 0.23357 php = 0.5348
+ tpb = 0.0025003
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
"""


def potentials(card, temperature):
    step = temperature - REFERENCE
    return card["pb"] - card["tpb"] * step, card["php"] - card["tphp"] * step


def sidewall_charge(card, fcs, temperature, volts):
    """ngspice's sidewall depletion charge per unit zero-bias capacitance."""
    bottom, sidewall = potentials(card, temperature)
    joint = fcs * sidewall
    grading = card["mjsw"]
    if volts < joint:
        return sidewall * (1 - (1 - volts / sidewall) ** (1 - grading)) / (1 - grading)

    # Continue from the bottom junction's F1, as ngspice does
    first = bottom * (1 - (1 - wells.DEFAULT_FC) ** (1 - card["mj"])) / (1 - card["mj"])
    second = (1 - fcs) ** (1 + grading)
    third = 1 - fcs * (1 + grading)
    return first + (third * (volts - joint)
                    + grading / (2 * sidewall) * (volts ** 2 - joint ** 2)) / second


def jump(card, fcs, temperature):
    bottom, sidewall = potentials(card, temperature)
    joint = fcs * sidewall
    return (sidewall_charge(card, fcs, temperature, joint)
            - sidewall_charge(card, fcs, temperature, joint * (1 - 1e-12)))


@pytest.mark.parametrize("card", [PW2DN, PS2DN], ids=["pw2dn", "ps2dn"])
@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_kit_sidewall_charge_jumps(card, temperature):
    assert abs(jump(card, wells.DEFAULT_FC, temperature)) > 2e-3


@pytest.mark.parametrize("card", [PW2DN, PS2DN], ids=["pw2dn", "ps2dn"])
@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_settings_join_the_sidewall_charge(card, temperature):
    settings = wells.sidewall_settings(card)
    changed = dict(card, php=settings["php"], tphp=settings["tphp"])
    assert abs(jump(changed, settings["fcs"], temperature)) < 1e-9


@pytest.mark.parametrize("card", [PW2DN, PS2DN], ids=["pw2dn", "ps2dn"])
@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_reverse_capacitance_moves_under_four_percent(card, temperature):
    settings = wells.sidewall_settings(card)
    changed = dict(card, php=settings["php"], tphp=settings["tphp"])
    for reverse in (0.5, 1.0, 2.0, 4.0, 8.0):
        before = (1 + reverse / potentials(card, temperature)[1]) ** -card["mjsw"]
        after = (1 + reverse / potentials(changed, temperature)[1]) ** -card["mjsw"]
        assert abs(after / before - 1) < 0.04


def test_equal_gradings_keep_the_bottom_coefficient():
    card = {"pb": 0.7, "tpb": 1e-3, "mj": 0.4, "mjsw": 0.4, "fc": 0.3}
    assert wells.sidewall_settings(card)["fcs"] == pytest.approx(0.3, rel=1e-12)


def test_card_is_read_from_its_own_subcircuit():
    card = wells.model_card(CARD, "sky130_fd_pr__model__parasitic__diode_pw2dn", "diodeint")
    assert card == {"level": 3.0, "mj": 0.33982, "pb": 0.58758, "mjsw": 0.23357,
                    "php": 0.5348, "tpb": 0.0025003}


def test_missing_card_fails():
    with pytest.raises(wells.KitError):
        wells.model_card(CARD, "sky130_fd_pr__model__parasitic__diode_ps2dn", "diodeint")


def test_card_without_grading_fails():
    with pytest.raises(wells.KitError):
        wells.sidewall_settings({"pb": 0.5, "tpb": 1e-3, "mj": 0.3})


def test_several_instances_are_written_in_order(tmp_path):
    print("writing the settings of two blocks, as the arms bench needs")
    script = Path(__file__).resolve().parents[1] / "benches" / "wells.py"
    ip = tmp_path / "ip"
    ip.mkdir()
    (ip / "blocks.spice").write_text(
        ".subckt one a\nxw1 a d sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4\n"
        ".ends one\n.subckt two a\nxs a d sky130_fd_pr__model__parasitic__diode_ps2dn area=1"
        " perim=4\n.ends two\n")
    kit = tmp_path / "kit.spice"
    ps2dn = CARD.replace("diode_pw2dn", "diode_ps2dn").replace(
        "diodeint", "sky130_fd_pr__model__parasitic__diode_ps2dn_diode")
    kit.write_text(CARD + ps2dn)
    result = subprocess.run([sys.executable, str(script), "--ip", str(ip), "--kit", str(kit),
                             "--top", "two", "one", "--instance", "xb", "xa"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    models = [line.split()[1] for line in result.stdout.splitlines()
              if line.startswith("altermod")]
    assert models[0].startswith("xb.xs:") and models[-1].startswith("xa.xw1:")
    result = subprocess.run([sys.executable, str(script), "--ip", str(ip), "--kit", str(kit),
                             "--top", "two", "--instance", "xb", "xa"],
                            capture_output=True, text=True)
    assert result.returncode != 0
