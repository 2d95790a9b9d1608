import math
from collections.abc import Mapping

import numpy as np
from scipy.signal import savgol_filter

FIT_ORDER = 5
MIN_FIT_POINTS = 7


def _sweep(v, i):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError("voltage and current arrays must be 1-D and of equal length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("non-finite sample")
    return v, i


# TAYLOR COEFFICIENTS

def taylor_fit(v, i, span, order=FIT_ORDER):
    """Least-squares a1, a2, a3 of i(v) - i(0) over |v| <= span."""
    v, i = _sweep(v, i)
    if not span > 0:
        raise ValueError(f"span {span} is not positive")
    if order < 3:
        raise ValueError("the fit order must be at least 3")
    slack = 1e-9 * span
    if v.min() > -span + slack or v.max() < span - slack:
        raise ValueError(f"data [{v.min():g}, {v.max():g}] V does not cover +-{span:g} V")
    inside = np.abs(v) <= span + slack
    if np.count_nonzero(inside) < max(MIN_FIT_POINTS, order + 2):
        raise ValueError(f"{np.count_nonzero(inside)} points within +-{span:g} V, too few to fit")

    # The constant is fitted with the rest rather than taken from one sample at v = 0,
    # and the terms above a3 are fitted so that a5 does not leak into a3 and a1.
    scaled = np.polynomial.polynomial.polyfit(v[inside] / span, i[inside], order)
    coefficients = scaled / span ** np.arange(order + 1)
    return tuple(float(value) for value in coefficients[1:4])


def refer(coefficients_main, k_main, coefficients_aux, k_aux):
    """Coefficients of main plus auxiliary gate referred to the common input."""
    if len(coefficients_main) != len(coefficients_aux):
        raise ValueError("main and auxiliary coefficient lists differ in length")
    return tuple(
        main * k_main ** power + aux * k_aux ** power
        for power, (main, aux) in enumerate(zip(coefficients_main, coefficients_aux), 1)
    )


def imd3_from_taylor(a1, a3, amplitude):
    """IMD3 in dBc of a memoryless cubic for two equal tones of peak `amplitude`."""
    intermod = 0.75 * abs(a3) * amplitude ** 3
    fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude ** 3)
    if intermod == 0 or fundamental == 0:
        raise ValueError("IMD3 is undefined for a zero IM3 product or a zero fundamental")
    return 20 * math.log10(intermod / fundamental)


# TRIM CODES

def _by_code(a3_by_code):
    if isinstance(a3_by_code, Mapping):
        pairs = sorted(a3_by_code.items())
    else:
        pairs = list(enumerate(a3_by_code))
    if not pairs:
        raise ValueError("no codes given")
    if not all(math.isfinite(a3) for _, a3 in pairs):
        raise ValueError("non-finite a3")
    return pairs


def best_code(a3_by_code):
    """Code with the least |a3|, the lower code on a tie."""
    pairs = _by_code(a3_by_code)
    return min(pairs, key=lambda pair: abs(pair[1]))[0]


def sign_change(a3_by_code):
    """Whether a3 changes sign between neighbouring codes, and the pairs where it does."""
    pairs = _by_code(a3_by_code)
    crossings = [
        (low, high)
        for (low, a3_low), (high, a3_high) in zip(pairs, pairs[1:])
        if np.sign(a3_low) != np.sign(a3_high)
    ]
    return bool(crossings), crossings


def null_codes(a3_by_code):
    """Fractional codes at which a3 crosses zero, by linear interpolation between neighbours."""
    pairs = dict(_by_code(a3_by_code))
    _, crossings = sign_change(pairs)
    nulls = []
    for low, high in crossings:
        a3_low, a3_high = pairs[low], pairs[high]
        nulls.append(low + (high - low) * a3_low / (a3_low - a3_high))
    return nulls


# GM DERIVATIVES

def gm_derivatives(v, i, window=11, polyorder=5):
    """gm, gm' and gm'' of a uniform DC sweep by Savitzky-Golay differentiation."""
    v, i = _sweep(v, i)
    if v.size < window:
        raise ValueError(f"{v.size} sweep points, need at least {window}")
    steps = np.diff(v)
    step = steps.mean()
    if step <= 0 or np.any(np.abs(steps - step) > 1e-6 * abs(step)):
        raise ValueError("the sweep is not uniform and ascending")
    return tuple(
        savgol_filter(i, window, polyorder, deriv=order, delta=step) for order in (1, 2, 3)
    )


def _peak(v, y, position):
    if position == 0 or position == y.size - 1:
        raise ValueError(f"gm'' peak at the sweep end {v[position]:g} V, widen the sweep")

    # Parabolic refinement
    x = v[position - 1 : position + 2]
    curvature, slope, _ = np.polyfit(x - x[1], y[position - 1 : position + 2], 2)
    if curvature == 0:
        return float(x[1])
    return float(x[1] - slope / (2 * curvature))


def extrema(v, gm2):
    """Voltages of the positive (x1) and negative (x2) peaks of gm'' and their distance."""
    v, gm2 = _sweep(v, gm2)
    if gm2.max() <= 0 or gm2.min() >= 0:
        raise ValueError("gm'' lacks a positive or a negative peak")
    x1 = _peak(v, gm2, int(np.argmax(gm2)))
    x2 = _peak(v, gm2, int(np.argmin(gm2)))
    return {"x1": x1, "x2": x2, "separation": abs(x1 - x2)}
