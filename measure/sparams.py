"""S-parameters from ngspice AC runs."""

import numpy as np
import skrf

from . import raw


def matrix(runs, ports, source=1.0):
    """Build S from one AC run per excited port.

    runs maps each port name to the Raw of the run excited there, with ac `source` behind the
    reference impedance and every other port terminated in it. The port nodes are v(name).
    """
    missing = [port for port in ports if port not in runs]
    if missing:
        raise raw.RawError(f"no AC run excited at {', '.join(missing)}")
    frequency = np.asarray(runs[ports[0]].scale).real
    count = len(ports)
    s = np.zeros((len(frequency), count, count), dtype=complex)
    for column, excited in enumerate(ports):
        run = runs[excited]
        if len(run.scale) != len(frequency) or not np.allclose(np.real(run.scale), frequency):
            raise raw.RawError(f"run at {excited} has another frequency grid")

        # Incident wave is half the open-circuit source
        for row, port in enumerate(ports):
            s[:, row, column] = 2.0 * run[f"v({port})"] / source
        s[:, column, column] -= 1.0
    return frequency, s


def network(runs, ports, z0=50.0, source=1.0, name="riesel_guard"):
    frequency, s = matrix(runs, ports, source)
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0,
                          name=name)
    result.port_names = list(ports)
    return result


def read_runs(pattern, ports):
    """Read raw files named by pattern.format(port=...) into a runs mapping."""
    return {port: raw.read(pattern.format(port=port)) for port in ports}


def at(network_, row, column, frequency):
    """Complex S[row, column] at one frequency, interpolated linearly on the grid."""
    grid = network_.f
    if frequency < grid[0] or frequency > grid[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside {grid[0]:g} to {grid[-1]:g} Hz")
    values = network_.s[:, row, column]
    return complex(np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag))
