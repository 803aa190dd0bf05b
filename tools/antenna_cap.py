# Antenna capacitance

"""Effective capacitance at ANT of two netlists, from the sp bench's raw files.

    python3 tools/antenna_cap.py --schematic build/sim/cap_schematic/spec/sp/tt
                                 --drawn build/sim/cap_drawn/spec/sp/tt

With ANT excited and TX and RX on 50 ohm, the admittance into the switch is
Y = (1 - S11) / (50 (1 + S11)); the effective capacitance is Im(Y) / w less the 100 fF pad.
The antenna spiral stays in, as in the third review's W2: the difference between the two
netlists is the capacitance that the drawn core adds.
"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw  # noqa: E402

Z0 = 50.0
PAD = 100e-15
MODES = ("rx", "tx")
BANDS = (0.9e9, 1.8e9)


def reflection(run, frequency):
    """S11 at one frequency from the ANT-excited run: twice v(ant) less one."""
    grid = [float(f.real) for f in run.scale]
    if not grid[0] <= frequency <= grid[-1]:
        raise raw.RawError(f"{frequency:g} Hz lies outside the run's {grid[0]:g} to "
                           f"{grid[-1]:g} Hz")
    voltage = run["v(ant)"]
    # Interpolate between the two nearest points
    k = max(i for i, f in enumerate(grid) if f <= frequency)
    k = min(k, len(grid) - 2)
    share = (frequency - grid[k]) / (grid[k + 1] - grid[k])
    v = voltage[k] + share * (voltage[k + 1] - voltage[k])
    return 2.0 * complex(v) - 1.0


def capacitance(s11, frequency, pad=PAD):
    """Im(Y) / w of the port's admittance, less the pad."""
    admittance = (1.0 - s11) / (Z0 * (1.0 + s11))
    return admittance.imag / (2.0 * math.pi * frequency) - pad


def folder_capacitances(folder):
    """Effective capacitance by mode and band from one sp run folder."""
    result = {}
    for mode in MODES:
        path = Path(folder) / f"sp_{mode}_ant.raw"
        print(f"antenna cap: reading {path}", file=sys.stderr, flush=True)
        run = raw.read(path)
        for band in BANDS:
            result[mode, band] = capacitance(reflection(run, band), band)
    return result


def table(schematic, drawn):
    lines = ["| mode | GHz | schematic (pF) | drawn (pF) | added (pF) |", "|---|---|---|---|---|"]
    for mode in MODES:
        for band in BANDS:
            a, b = schematic[mode, band], drawn[mode, band]
            lines.append(f"| {mode.upper()} | {band / 1e9:.1f} | {a * 1e12:.3f} | {b * 1e12:.3f} "
                         f"| {(b - a) * 1e12:+.3f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Effective antenna capacitance of two sp runs")
    parser.add_argument("--schematic", required=True, help="sp run folder of the schematic")
    parser.add_argument("--drawn", required=True, help="sp run folder of the drawn core")
    args = parser.parse_args()
    try:
        schematic = folder_capacitances(args.schematic)
        drawn = folder_capacitances(args.drawn)
    except (raw.RawError, KeyError) as error:
        sys.exit(f"antenna cap: {error}")
    print(table(schematic, drawn))
    for mode in MODES:
        added = drawn[mode, 1.8e9] - schematic[mode, 1.8e9]
        print(f"added_{mode}_1g8_pf = {added * 1e12:.4f}")


if __name__ == "__main__":
    main()
