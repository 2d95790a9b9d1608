import math

import numpy as np
from scipy.interpolate import CubicSpline

from wralin.spicedata import trace

COHERENCE_TOLERANCE = 1e-6    # cycles

# Blackman window. A coherent line leaks into its two neighbouring bins on each side and no
# further, so lines three bins apart are read exactly, while a slow drift of the bias under
# drive, which leaks into every bin of a plain record, falls off steeply with the distance.
WINDOW = (0.42, 0.5, 0.08)


def resample(t, v, start, stop, points):
    """Cubic-spline interpolation of v(t) onto `points` uniform samples over [start, stop)."""
    t, v = trace(t, v)
    if not stop > start:
        raise ValueError(f"empty window [{start}, {stop})")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}) outside data [{t[0]}, {t[-1]}]")
    if points < 2:
        raise ValueError("need at least two points")
    grid = start + (stop - start) * np.arange(points) / points

    # A straight line between solver points puts the tones' curvature into the IM3 bins wherever
    # the step follows the envelope (1.6 dB at -90 dBc with 4 ps steps), where a spline adds none.
    distinct = np.concatenate(([True], np.diff(t) > 0))
    return grid, CubicSpline(t[distinct], v[distinct])(grid)


def tone_phasors(t, v, freqs, start, stop, points=None):
    """Complex peak phasor of each frequency over [start, stop) by a single-bin DFT."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    duration = stop - start
    if not duration > 0:
        raise ValueError(f"empty window [{start}, {stop})")

    # COHERENCE
    cycles = freqs * duration
    for frequency, count in zip(freqs, cycles):
        if round(count) < 1 or abs(count - round(count)) > COHERENCE_TOLERANCE:
            raise ValueError(
                f"record of {duration:g} s holds {count:.9g} periods of {frequency:g} Hz, "
                "not a whole number"
            )

    # Sample far above the highest tone to keep grid aliases away from every bin.
    if points is None:
        points = max(4096, 32 * int(round(cycles.max())))
    grid, values = resample(t, v, start, stop, points)

    position = np.arange(points) / points
    window = sum((-1) ** order * weight * np.cos(2 * np.pi * order * position) for order, weight in enumerate(WINDOW))
    phase = np.exp(-2j * np.pi * np.outer(np.round(cycles), position))
    return 2.0 * (phase @ (window * values)) / window.sum()


def tone_amplitudes(t, v, freqs, start, stop, points=None):
    """Peak amplitude of each frequency over [start, stop) by a single-bin DFT."""
    return np.abs(tone_phasors(t, v, freqs, start, stop, points))


def two_tone(t, v, f1, f2, start, stop):
    """Tone and IM3 amplitudes of a two-tone record, with the worse IM3 in dBc."""
    if abs(f2 - f1) * (stop - start) < len(WINDOW) - COHERENCE_TOLERANCE:
        raise ValueError(f"record of {stop - start:g} s holds under {len(WINDOW)} periods of the tone spacing, "
                         "so the window mixes the tones with their products")
    products = {"f1": f1, "f2": f2, "2f1-f2": 2 * f1 - f2, "2f2-f1": 2 * f2 - f1}
    amplitudes = tone_amplitudes(t, v, list(products.values()), start, stop)
    result = dict(zip(products, (float(amplitude) for amplitude in amplitudes)))

    tone_power = (result["f1"] ** 2 + result["f2"] ** 2) / 2
    if tone_power == 0:
        raise ValueError("both tones are absent")
    worse = max(("2f1-f2", "2f2-f1"), key=lambda name: result[name])
    if result[worse] == 0:
        raise ValueError("both IM3 products are exactly zero")

    result["worse"] = worse
    result["imd3_dbc"] = 10 * math.log10(result[worse] ** 2 / tone_power)
    return result


def power_dbm(amplitude, resistance):
    """Average power of a sine of peak `amplitude` into `resistance`, in dBm."""
    if resistance <= 0:
        raise ValueError(f"resistance {resistance} is not positive")
    if amplitude == 0:
        raise ValueError("zero amplitude has no power in dBm")
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * resistance) / 1e-3)


def available_dbm(source_amplitude, resistance):
    """Available power of a source of open-circuit peak amplitude behind `resistance`, in dBm."""
    if resistance <= 0:
        raise ValueError(f"resistance {resistance} is not positive")
    if source_amplitude == 0:
        raise ValueError("zero amplitude has no power in dBm")
    return 10 * math.log10(abs(source_amplitude) ** 2 / (8 * resistance) / 1e-3)
