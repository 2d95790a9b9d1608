import numpy as np
import skrf


def rollett_k(network):
    """Rollett stability factor K at each frequency of a 2-port skrf.Network."""
    if network.nports != 2:
        raise ValueError(f"{network.name}: {network.nports}-port, K needs a 2-port")
    s = network.s
    if not np.all(np.isfinite(s)):
        raise ValueError(f"{network.name}: non-finite S-parameters")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError(f"{network.name}: S12 S21 is zero, K is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    if not np.all(np.isfinite(k)):
        raise ValueError(f"{network.name}: non-finite K")
    return k


def k_min(networks, fmin, fmax):
    """Least K over every network within [fmin, fmax]: (k, frequency, network index)."""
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
        k = rollett_k(network)[in_band]
        position = int(np.argmin(k))
        if best is None or k[position] < best[0]:
            best = (float(k[position]), float(frequency[in_band][position]), index)
    return best
