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


def least(networks, fmin, fmax, factor):
    """Least factor over every network within [fmin, fmax]: (value, frequency, network index)."""
    if isinstance(networks, skrf.Network):
        networks = [networks]
    networks = list(networks)
    if not networks:
        raise ValueError("no networks given")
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
