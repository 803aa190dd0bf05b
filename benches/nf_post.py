"""Passive noise bound of the nf bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw, sparams  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
PORT_OHMS = 50.0
FREQUENCY = 1.8e9
PORTS = ["ant", "rx"]
ANT, RX = range(2)
NOISE_VECTORS = ["onoise_spectrum", "inoise_spectrum", "onoise_rant"]

# Largest gap allowed between the run's temperature and the corner's
TEMPERATURE_TOLERANCE = 0.5


def single_value(run, name):
    values = run[name]
    if len(values) != 1:
        raise raw.RawError(f"{name}: {len(values)} points, expected one at {FREQUENCY:g} Hz")
    value = float(abs(values[0]))
    if not value > 0:
        raise raw.RawError(f"{name}: no noise")
    return value


def port_temperature(noise):
    """Temperature of the source resistor in the run, from its own share of the output noise.

    inoise is onoise over the squared gain from the source, and the source resistor's noise
    enters at the same point, so its output share is 4 k T R times that gain.
    """
    if abs(float(noise.scale[0]) - FREQUENCY) > 1.0:
        raise raw.RawError(f"noise run at {float(noise.scale[0]):g} Hz, expected {FREQUENCY:g} Hz")
    output, referred, source = (single_value(noise, name) for name in NOISE_VECTORS)
    gain = output / referred
    return source / (gain * 4.0 * BOLTZMANN * PORT_OHMS)


def available_gain(network):
    """G_A from ANT to RX with 50 ohm at ANT: |S21|^2 / (1 - |S22|^2)."""
    s21 = sparams.at(network, RX, ANT, FREQUENCY)
    s22 = sparams.at(network, RX, RX, FREQUENCY)
    gain = abs(s21) ** 2 / (1.0 - abs(s22) ** 2)
    if not 0.0 < gain <= 1.0:
        raise ValueError(f"available gain {gain:.6f} is not that of a passive network")
    return gain


def passive_factor(gain, temperature):
    """Noise factor of a passive two-port at temperature T: 1 + (1/G_A - 1) T / T0."""
    return 1.0 + (1.0 / gain - 1.0) * temperature / T0


def corner_temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        return None
    return float(value) + 273.15


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Take the circuit temperature from the run
    noise = raw.read(folder / "nf_noise.raw")
    temperature = port_temperature(noise)
    print(f"nf post: ports at {temperature:.2f} K in the run", file=sys.stderr)
    corner = corner_temperature()
    if corner is not None and abs(corner - temperature) > TEMPERATURE_TOLERANCE:
        raise ValueError(f"ports at {temperature:.2f} K, corner at {corner:.2f} K: "
                         "a port carries a temperature of its own")

    # Build S from the two AC runs
    print("nf post: reading the AC runs", file=sys.stderr)
    runs = sparams.read_runs(str(folder / "nf_{port}.raw"), PORTS)
    network = sparams.network(runs, PORTS, name="riesel_guard_rx")

    # Print the available gain and the bound
    gain = available_gain(network)
    bound = 10.0 * math.log10(passive_factor(gain, temperature))
    print(f"rx_available_loss_1g8_db = {-10.0 * math.log10(gain):.4f}")
    print(f"rx_nf_passive_1g8_db = {bound:.4f}")


if __name__ == "__main__":
    main()
