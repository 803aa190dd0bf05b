"""Write the transient benches' well-diode settings."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_DIODES = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_diodes.spice"

# Kit subcircuit of each well diode and the model inside it
DIODES = {
    "sky130_fd_pr__model__parasitic__diode_pw2dn": "diodeint",
    "sky130_fd_pr__model__parasitic__diode_ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn_diode",
}

# ngspice's default forward-bias coefficient of the bottom junction
DEFAULT_FC = 0.5

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class KitError(RuntimeError):
    """A kit model that is missing or not as expected."""


def read_subcircuits(folder):
    """Map each subcircuit of the IP to its instance lines (name, master)."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith("+"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                subcircuits[name] = []
            elif head.startswith(".ends"):
                name = None
            elif name and head.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                subcircuits[name].append((head, nodes[-1].lower()))
    return subcircuits


def well_models(subcircuits, cell, prefix):
    """Yield (flattened model name, kit subcircuit) of every kit well diode below cell."""
    if cell not in subcircuits:
        raise KeyError(f"no subcircuit {cell}")
    for instance, master in subcircuits[cell]:
        path = f"{prefix}.{instance}"
        if master in DIODES:
            yield f"{path}:{DIODES[master]}", master
        elif master in subcircuits:
            yield from well_models(subcircuits, master, path)


def model_card(text, subcircuit, model):
    """Numeric parameters of a model card inside a kit subcircuit."""
    inside, card, parameters = False, False, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == subcircuit
            card = False
        elif inside and head.startswith(".ends"):
            break
        elif inside and head == ".model":
            card = words[1].lower() == model
        elif inside and card and head.startswith("+"):
            body = line.split("+", 1)[1].split("*")[0]
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", body):
                if NUMBER.match(value):
                    parameters[key.lower()] = float(value)
        elif inside and card and not head.startswith("*"):
            card = False
    if not parameters:
        raise KitError(f"no model {model} in subcircuit {subcircuit}")
    return parameters


def sidewall_settings(card):
    """Sidewall potential and coefficient that make the forward sidewall charge continuous.

    Above FCS * PHP ngspice continues the sidewall charge from the bottom junction's F1
    term, PB (1 - (1 - FC)^(1 - MJ)) / (1 - MJ), where the depletion formula reaches
    PHP (1 - (1 - FCS)^(1 - MJSW)) / (1 - MJSW). The charge then jumps where a well is
    forward-biased by FCS * PHP, and the time step collapses there. With PHP and its
    temperature coefficient equal to the bottom junction's, the FCS that equates the two
    fractions joins the charge at every temperature.
    """
    for key in ("pb", "tpb", "mj", "mjsw"):
        if key not in card:
            raise KitError(f"model card has no {key}")
    bottom, sidewall = 1 - card["mj"], 1 - card["mjsw"]
    if not 0 < bottom <= 1 or not 0 < sidewall <= 1:
        raise KitError("grading coefficients outside 0 to 1")
    share = (1 - (1 - card.get("fc", DEFAULT_FC)) ** bottom) / bottom
    if share * sidewall >= 1:
        raise KitError("no sidewall coefficient matches the bottom junction")
    fcs = 1 - (1 - share * sidewall) ** (1 / sidewall)
    return {"php": card["pb"], "tphp": card["tpb"], "fcs": fcs}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ip", default=str(ROOT / "ip"))
    parser.add_argument("--kit", default=str(KIT_DIODES))
    parser.add_argument("--top", nargs="+", default=["riesel_guard"],
                        help="the subcircuit of each instance")
    parser.add_argument("--instance", nargs="+", default=["xdut"])
    arguments = parser.parse_args()
    if len(arguments.top) != len(arguments.instance):
        sys.exit("wells: give one --top for each --instance")

    # Find the well diodes and the kit's cards
    subcircuits = read_subcircuits(arguments.ip)
    models = [model for top, instance in zip(arguments.top, arguments.instance)
              for model in well_models(subcircuits, top, instance)]
    if not models:
        sys.exit("wells: no kit well diodes found")
    try:
        text = Path(arguments.kit).read_text()
        settings = {master: sidewall_settings(model_card(text, master, model))
                    for master, model in DIODES.items()}
    except (OSError, KitError) as error:
        sys.exit(f"wells: {error}")

    # Write one altermod a parameter, since a line with several was not applied
    print("* Well-diode settings for the transient benches")
    print("* Generated by benches/wells.py from ip/*.spice and the kit's diode cards; do not edit.")
    print("* The kit's pw2dn and ps2dn diodes carry a series resistance of a few ohms whose")
    print("* internal node, a 0.3 ps pole, makes ngspice's trapezoidal integration run away on")
    print("* wells held by large resistors. That pole lies far above any signal here, so the")
    print("* resistance is set to zero.")
    print("* ngspice's sidewall charge jumps where a well is forward-biased past FCS * PHP, and")
    print("* the time step collapses there. The sidewall potential, its temperature coefficient")
    print("* and FCS are set so that the charge joins; the sidewall's capacitance moves by at most")
    print("* 4% from 0.5 to 8 V of reverse bias.")
    print(".control")
    for model, master in models:
        print(f"altermod {model} rs=0")
        for key, value in settings[master].items():
            print(f"altermod {model} {key}={value:.6g}")
    print(".endc")
    print(f"wells: {len(models)} diodes", file=sys.stderr)


if __name__ == "__main__":
    main()
