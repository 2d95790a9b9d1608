import math
import numbers
from pathlib import Path
from typing import NamedTuple

import numpy as np
import skrf


def _parameters(network):
    if network.nports != 2:
        raise ValueError(f"{network.name}: {network.nports}-port, stability needs a 2-port")
    s = network.s
    if s.shape[0] == 0:
        raise ValueError(f"{network.name}: no frequency points")
    if not np.all(np.isfinite(s)):
        raise ValueError(f"{network.name}: non-finite S-parameters")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def network_list(networks):
    """One network or many, as a list that must not be empty."""
    networks = [networks] if isinstance(networks, skrf.Network) else list(networks)
    if not networks:
        raise ValueError("no networks given")
    return networks


def rollett_k(network):
    """Rollett stability factor K at each frequency of a 2-port skrf.Network."""
    _, s12, s21, _ = _parameters(network)

    # scikit-rf returns inf where S12 S21 is zero, which would pass any lower limit
    if np.any(np.abs(s12 * s21) == 0):
        raise ValueError(f"{network.name}: S12 S21 is zero, K is undefined")
    k = np.asarray(network.stability, dtype=float)
    if not np.all(np.isfinite(k)):
        raise ValueError(f"{network.name}: non-finite K")
    return k


def edwards_sinsky_mu(network):
    """Edwards-Sinsky mu (input side) at each frequency of a 2-port skrf.Network."""
    s11, s12, s21, s22 = _parameters(network)
    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0):
        raise ValueError(f"{network.name}: mu is undefined where S22 and S12 S21 are both zero")
    mu = (1 - np.abs(s11) ** 2) / denominator
    if not np.all(np.isfinite(mu)):
        raise ValueError(f"{network.name}: non-finite mu")
    return mu


def mason_u(network):
    """Mason's unilateral gain U at each frequency of a 2-port skrf.Network."""
    _, s12, s21, _ = _parameters(network)
    if np.any(s12 == 0):
        raise ValueError(f"{network.name}: S12 is zero, U is undefined")
    ratio = s21 / s12
    denominator = 2 * (rollett_k(network) * np.abs(ratio) - ratio.real)
    if np.any(denominator == 0):
        raise ValueError(f"{network.name}: U is undefined where K |S21/S12| equals Re(S21/S12)")
    u = np.abs(ratio - 1) ** 2 / denominator
    if not np.all(np.isfinite(u)):
        raise ValueError(f"{network.name}: non-finite U")
    return u


def active(network):
    """Where a 2-port can deliver power gain, so where it could oscillate.

    0 <= U <= 1 with a non-negative real part at both ports' short-circuit admittances is exactly
    the passive case. A negative U means that the Hermitian part of Y is indefinite, so it counts
    as active, as does a port that is already negative in its real part.
    """
    u = mason_u(network)
    y = network.y
    negative_port = (y[:, 0, 0].real < 0) | (y[:, 1, 1].real < 0)
    return (u > 1) | (u < 0) | negative_port


class Passive(NamedTuple):
    frequency: float    # first point above the last active one
    last_active: float  # last point where U exceeds 1, None when there is none


def passive_above(networks):
    """Frequency from which every network stays passive to the top of its sweep.

    A sweep whose top point is still active never showed where U falls to 1, so it is refused.
    """
    networks = network_list(networks)

    last = None
    frequency = None
    for network in networks:
        mask = active(network)
        if mask[-1]:
            raise ValueError(f"{network.name}: U still exceeds 1 at the top of the sweep, "
                             f"{network.f[-1] / 1e9:.3f} GHz")
        if mask.any():
            position = int(np.flatnonzero(mask)[-1])
            if last is None or network.f[position] > last:
                last, frequency = float(network.f[position]), float(network.f[position + 1])
    if last is None:
        frequency = float(min(network.f[0] for network in networks))
    return Passive(frequency, last)


def least_active(networks, factor, low_edge=False):
    """Least factor over the points of every network where U exceeds 1: (value, frequency, index).

    A least value on the first or last point of a sweep is no minimum, so it is refused there. With
    low_edge, the first point is the lower end of the band, and a least value there is kept.
    """
    networks = network_list(networks)

    best = None
    for index, network in enumerate(networks):
        mask = active(network)
        if not mask.any():
            continue
        values = factor(network)
        position = int(np.flatnonzero(mask)[np.argmin(values[mask])])
        if position == len(values) - 1 or (position == 0 and not low_edge):
            raise ValueError(f"{network.name}: least {factor.__name__} lies on the edge of the sweep, "
                             f"{network.f[position] / 1e9:.3f} GHz, where U still exceeds 1")
        if best is None or values[position] < best[0]:
            best = (float(values[position]), float(network.f[position]), index)
    if best is None:
        raise ValueError("no network has a point where U exceeds 1, so nothing was judged")
    return best


def least(networks, fmin, fmax, factor):
    """Least factor over every network within [fmin, fmax]: (value, frequency, network index)."""
    networks = network_list(networks)
    if not fmax >= fmin:
        raise ValueError(f"empty band [{fmin}, {fmax}]")

    best = None
    for index, network in enumerate(networks):
        frequency = network.f
        in_band = (frequency >= fmin) & (frequency <= fmax)
        if not in_band.any():
            raise ValueError(f"network {index} ({network.name}) has no point in [{fmin}, {fmax}] Hz")
        values = factor(network)[in_band]
        position = int(np.argmin(values))
        if best is None or values[position] < best[0]:
            best = (float(values[position]), float(frequency[in_band][position]), index)
    return best


def k_min(networks, fmin, fmax):
    """Least K over every network within [fmin, fmax]: (k, frequency, network index)."""
    return least(networks, fmin, fmax, rollett_k)


def mu_min(networks, fmin, fmax):
    """Least mu over every network within [fmin, fmax]: (mu, frequency, network index)."""
    return least(networks, fmin, fmax, edwards_sinsky_mu)


def read_two_port(path, points=None):
    """A Touchstone 2-port file as an skrf.Network, refused when it is missing, garbled or short of points."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a garbled file
        raise ValueError(f"{path} is not a Touchstone file: {error}") from error
    _parameters(network)

    # scikit-rf spreads a lone short row over all four parameters, so the numbers are counted here.
    numbers = sum(len(line.split("!")[0].split()) for line in path.read_text().split("\n")
                  if not line.lstrip().startswith(("!", "#")))
    if numbers != 9 * len(network.f):
        raise ValueError(f"{path} holds {numbers} numbers for {len(network.f)} points, not 9 a point")
    if points is not None and len(network.f) != points:
        raise ValueError(f"{path} holds {len(network.f)} points, not {points}")
    return network


class Least(NamedTuple):
    k: float
    frequency: float
    case: str


def least_case(cases, fmin, fmax):
    """Least K over named networks within [fmin, fmax], with the case and frequency where it lies."""
    names = list(cases)
    k, frequency, index = k_min([cases[name] for name in names], fmin, fmax)
    return Least(k, frequency, names[index])


class Margins(NamedTuple):
    k: Least
    mu: Least
    passive: float      # f_passive over all cases


def active_margins(cases):
    """Least K and least mu over named networks where U exceeds 1, and where they all turn passive.

    mu tends to 1 from above as the frequency falls wherever a series block leaves port 2 nearly
    open, while K grows without bound, so mu alone may keep its least at the sweep's lower end.
    """
    names = list(cases)
    networks = [cases[name] for name in names]
    passive = passive_above(networks)
    k, k_frequency, k_index = least_active(networks, rollett_k)
    mu, mu_frequency, mu_index = least_active(networks, edwards_sinsky_mu, low_edge=True)
    return Margins(Least(k, k_frequency, names[k_index]), Least(mu, mu_frequency, names[mu_index]),
                   passive.frequency)


class Limit(NamedTuple):
    status: str         # "crossing", "below" (unstable at low) or "above" (stable at high)
    stable: float       # largest value found stable, None when low is not
    unstable: float     # least value found unstable, None when high is stable
    points: dict        # every value tried and its least factor


def largest_stable(least_k, low, high, steps):
    """Largest value in [low, high] whose least K (or mu) stays above 1, for one that falls as the value rises.

    The ends are tried first. Only when low is stable and high is not does a bisection of a fixed
    number of steps narrow the crossing, and the figure is then the upper end of what was shown stable.
    """
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise ValueError(f"empty bracket [{low}, {high}]")
    if not (isinstance(steps, int) and steps >= 1):
        raise ValueError(f"a bisection needs a whole number of steps, not {steps!r}")

    points = {}

    def stable(value):
        k = least_k(value)
        if isinstance(k, bool) or not isinstance(k, numbers.Real) or not math.isfinite(k):
            raise ValueError(f"least K at {value:g} is {k!r}, not a finite number")
        points[value] = float(k)
        return k > 1

    if not stable(low):
        return Limit("below", None, low, points)
    if stable(high):
        return Limit("above", high, None, points)

    for _ in range(steps):
        middle = (low + high) / 2
        if stable(middle):
            low = middle
        else:
            high = middle
    return Limit("crossing", low, high, points)


def limit_lines(limit, name, unit, known=None):
    """Lines that a bench prints for a limit: its figure at a crossing alone, otherwise a sentence.

    known is a (value, least K or mu) pair from outside the bisection. A pair that contradicts it
    shows that the factor does not fall steadily with the value, and then no figure is printed either.
    """
    if known is not None:
        value, k = known
        if (k > 1 and limit.unstable is not None and value >= limit.unstable) or \
                (k <= 1 and limit.stable is not None and value <= limit.stable):
            return [f"{name} not found: least K or mu is {k:.4g} at {value:g} {unit}, against the bisection, "
                    "so it does not fall steadily as the value rises"]

    if limit.status == "below":
        return [f"{name} not found: least K or mu is {limit.points[limit.unstable]:.4g} already at {limit.unstable:g} "
                f"{unit}, the low end of the bracket, so there is no crossing to bisect"]
    if limit.status == "above":
        return [f"{name} not found: least K or mu is {limit.points[limit.stable]:.4g} still at {limit.stable:g} {unit}, "
                "the high end of the bracket, so the limit lies above it"]
    # Enough digits that rounding never lifts the figure above what was shown stable
    return [f"{name} = {limit.stable:.10g}"]
