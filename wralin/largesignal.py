import math

import numpy as np

from wralin import spectrum


def _series(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{name}: input and output must be equal-length lists")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{name}: non-finite value")
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name}: input powers must rise strictly")
    return x, y


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Input and output power where the gain has first fallen drop_db below its value at the lowest input."""
    input_dbm, output_dbm = _series(input_dbm, output_dbm, "compression")
    if input_dbm.size < 3:
        raise ValueError("compression: fewer than three points")
    if not drop_db > 0:
        raise ValueError(f"compression: drop {drop_db} dB is not positive")
    gain = output_dbm - input_dbm
    target = gain[0] - drop_db
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError(f"compression: gain never falls {drop_db:g} dB, least drop {gain[0] - gain.min():.3f} dB")

    # CROSSING
    # The gain is interpolated linearly in dB between the two points around the first crossing.
    index = int(below[0])
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    level = input_dbm[index - 1] + fraction * (input_dbm[index] - input_dbm[index - 1])
    return {"input_dbm": float(level), "output_dbm": float(level + target), "gain_db": float(gain[0])}


def slope(input_dbm, level_db, start_dbm, stop_dbm):
    """Least-squares slope of a level in dB against input power over [start, stop] dBm, in dB a dB."""
    input_dbm, level_db = _series(input_dbm, level_db, "slope")
    inside = (input_dbm >= start_dbm - 1e-9) & (input_dbm <= stop_dbm + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"slope: fewer than three points from {start_dbm:g} to {stop_dbm:g} dBm")
    if input_dbm[inside][0] > start_dbm + 1e-9 or input_dbm[inside][-1] < stop_dbm - 1e-9:
        raise ValueError(f"slope: the points do not span {start_dbm:g} to {stop_dbm:g} dBm")
    fit, residuals, *_ = np.polyfit(input_dbm[inside], level_db[inside], 1, full=True)
    worst = float(np.max(np.abs(np.polyval(fit, input_dbm[inside]) - level_db[inside])))
    return {"slope": float(fit[0]), "intercept": float(fit[1]), "worst_residual_db": worst}


def tone_levels(time, load, frequencies, carrier, start, stop, resistance=50.0):
    """Power of each named line at the load in dBm, and in dBc against the line named carrier."""
    if carrier not in frequencies:
        raise ValueError(f"no carrier line {carrier!r} among {sorted(frequencies)}")
    names = list(frequencies)
    amplitudes = spectrum.tone_amplitudes(time, load, [frequencies[name] for name in names], start, stop)
    levels = {}
    for name, amplitude in zip(names, amplitudes):
        if not amplitude > 0:
            raise ValueError(f"line {name} at {frequencies[name]:g} Hz is exactly zero")
        levels[name] = spectrum.power_dbm(amplitude, resistance)
    return {name: {"dbm": level, "dbc": level - levels[carrier]} for name, level in levels.items()}


def attenuation_db(levels_dbm, limit_dbm):
    """Attenuation that brings the strongest of some lines down to a limit, zero if all are under it."""
    levels = np.asarray(list(levels_dbm), dtype=float)
    if levels.size == 0:
        raise ValueError("attenuation: no lines")
    if not (np.all(np.isfinite(levels)) and math.isfinite(limit_dbm)):
        raise ValueError("attenuation: non-finite level")
    return max(0.0, float(levels.max() - limit_dbm))


def shunt_rc(voltage, current, frequency):
    """Parallel R and C of a port from its voltage and inward current phasors; a negative C is inductive."""
    voltage, current = complex(voltage), complex(current)
    if not (math.isfinite(abs(voltage)) and math.isfinite(abs(current))) or voltage == 0:
        raise ValueError("port: zero or non-finite voltage or current")
    if not frequency > 0:
        raise ValueError(f"port: frequency {frequency} is not positive")
    admittance = current / voltage
    if not admittance.real > 0:
        raise ValueError(f"port: conductance {admittance.real:g} S is not positive")
    return {"r_ohm": 1 / admittance.real, "c_f": admittance.imag / (2 * math.pi * frequency),
            "z": 1 / admittance}
