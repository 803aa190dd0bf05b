"""Loss, tone and compression figures."""

import math

import numpy as np

Z0 = 50.0


def db20(value):
    magnitude = abs(value)
    if magnitude <= 0:
        raise ValueError("zero magnitude has no dB value")
    return 20.0 * math.log10(magnitude)


def loss_db(transmission):
    """Insertion loss or isolation in dB, positive for a lossy path."""
    return -db20(transmission)


def return_loss_db(reflection):
    return -db20(reflection)


def dbm_from_peak(volts, impedance=Z0):
    """Power of a sine of peak `volts` into `impedance`, in dBm."""
    return 10.0 * math.log10(volts ** 2 / (2.0 * impedance) / 1e-3)


def available_dbm(source_peak, impedance=Z0):
    """Available power of a source of open-circuit peak `source_peak` behind `impedance`."""
    return dbm_from_peak(source_peak / 2.0, impedance)


def peak_from_available(dbm, impedance=Z0):
    """Open-circuit source peak that makes `dbm` available into a matched load."""
    return 2.0 * math.sqrt(2.0 * impedance * 1e-3 * 10.0 ** (dbm / 10.0))


def tone(time, signal, frequency, start, stop, points_per_period=64):
    """Complex phasor (peak) of one tone over a window of whole periods.

    The window [start, stop] is shortened to whole periods and resampled uniformly, since
    ngspice steps are uneven.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise ValueError("window shorter than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise ValueError("window outside the simulated time")
    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    samples = np.interp(grid, time, signal)
    phase = np.exp(-2j * math.pi * frequency * (grid - start))
    return 2.0 * np.mean(samples * phase)


def mean(time, signal, start, stop):
    """Time average of a signal over a window, by the trapezoid rule on the simulator's steps."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise ValueError("window outside the simulated time")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("window holds fewer than two points")
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power at which the gain has fallen `drop_db` below its small-signal value.

    The first entry is the small-signal reference; the crossing is interpolated linearly.
    Returns None when the gain never falls that far.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size < 2 or input_dbm.size != gain_db.size:
        raise ValueError("need at least two power steps with one gain each")
    if np.any(np.diff(input_dbm) <= 0):
        raise ValueError("power steps must rise")
    if not np.all(np.isfinite(gain_db)):
        raise ValueError("gain that is not finite")
    target = gain_db[0] - drop_db
    for index in range(1, input_dbm.size):
        if gain_db[index] <= target:
            low, high = gain_db[index - 1], gain_db[index]
            share = (low - target) / (low - high) if low != high else 0.0
            return float(input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1]))
    return None


def worst(figures, highest=True):
    """The (name, value) with the highest value, or the lowest when highest is False."""
    if not figures:
        raise ValueError("no figures to choose from")
    items = list(figures.items())
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"figure {name} has no finite value")
    pick = max if highest else min
    return pick(items, key=lambda item: item[1])
