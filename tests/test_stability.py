from pathlib import Path

import numpy as np
import pytest
import skrf

from wralin.stability import edwards_sinsky_mu, k_min, mu_min, rollett_k

HERE = Path(__file__).parent


def pad(frequencies, transmission, name="pad"):
    # Matched reciprocal pad, K = (1 + a^4) / (2 a^2)
    transmission = np.asarray(transmission, dtype=complex)
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = transmission
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, name=name)


def pad_k(a):
    return (1 + a**4) / (2 * a**2)


def pad_mu(a):
    return 1 / a**2


def test_pozar_hfet102():
    network = skrf.Network(str(HERE / "fixtures" / "pozar_hfet102.s2p"))
    s = network.s[0]
    delta = s[0, 0] * s[1, 1] - s[0, 1] * s[1, 0]
    assert abs(delta) == pytest.approx(0.696, abs=1e-3)
    assert rollett_k(network)[0] == pytest.approx(0.607, abs=1e-3)


def test_pozar_hfet102_mu():
    # Worked by hand: 1 - |S11|^2 = 0.20076, |S22 - Delta S11*| = 0.17024, |S12 S21| = 0.06244.
    # Port 2's mu' is 0.9330, and without the conjugate mu comes out at 0.1598.
    network = skrf.Network(str(HERE / "fixtures" / "pozar_hfet102.s2p"))
    assert edwards_sinsky_mu(network)[0] == pytest.approx(0.8628, abs=1e-3)
    assert edwards_sinsky_mu(network.flipped())[0] == pytest.approx(0.9330, abs=1e-3)


def test_ngspice_sp_of_a_6db_pad():
    network = skrf.Network(str(HERE / "cases" / "tpad_6db.s2p"))
    assert np.allclose(rollett_k(network), pad_k(0.5), rtol=1e-6)
    assert np.allclose(edwards_sinsky_mu(network), pad_mu(0.5), rtol=1e-6)


def test_mu_of_a_matched_pad():
    network = pad(FREQUENCIES, np.full(11, 0.8))
    assert np.allclose(edwards_sinsky_mu(network), 1.5625, rtol=1e-9)


FREQUENCIES = np.linspace(0.5e9, 1.5e9, 11)


# Each least-factor search with the pad's known answer for that factor
FACTORS = pytest.mark.parametrize("least, known", [(k_min, pad_k), (mu_min, pad_mu)], ids=["k", "mu"])


@FACTORS
@pytest.mark.parametrize(
    "transmission, frequency",
    [(np.linspace(0.9, 0.5, 11), 0.8e9), (np.linspace(0.5, 0.9, 11), 1.0e9)],
    ids=["minimum-low", "minimum-high"],
)
def test_least_factor_finds_the_band_edge(least, known, transmission, frequency):
    # The band is 0.8-1.0 GHz, the sweep runs past it on both sides
    network = pad(FREQUENCIES, transmission)
    value, found, index = least([network], 0.8e9, 1.0e9)
    assert found == pytest.approx(frequency)
    assert value == pytest.approx(known(transmission[FREQUENCIES == frequency][0]))
    assert index == 0


@FACTORS
@pytest.mark.parametrize("order", [(0.6, 0.8), (0.8, 0.6)], ids=["second-worse", "first-worse"])
def test_least_factor_across_networks(least, known, order):
    networks = [pad(FREQUENCIES, np.full(11, a), name=f"pad{a}") for a in order]
    value, _, index = least(networks, 0.8e9, 1.0e9)
    assert index == order.index(0.8)
    assert value == pytest.approx(known(0.8))


def test_k_min_refuses_bad_input():
    network = pad(FREQUENCIES, np.full(11, 0.5))
    with pytest.raises(ValueError):
        k_min([], 0.8e9, 1.0e9)
    with pytest.raises(ValueError):
        k_min([network], 2.0e9, 3.0e9)
    with pytest.raises(ValueError):
        k_min([network], 1.0e9, 0.8e9)
    with pytest.raises(ValueError):
        rollett_k(pad(FREQUENCIES, np.zeros(11)))


@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
def test_rollett_k_refuses_non_finite_s_parameters(bad):
    transmission = np.full(11, 0.5, dtype=complex)
    transmission[4] = bad
    with pytest.raises(ValueError, match="non-finite"):
        rollett_k(pad(FREQUENCIES, transmission))


@pytest.mark.parametrize("bad", [np.nan, np.inf], ids=["nan", "inf"])
def test_mu_refuses_non_finite_s_parameters(bad):
    transmission = np.full(11, 0.5, dtype=complex)
    transmission[4] = bad
    with pytest.raises(ValueError, match="non-finite"):
        edwards_sinsky_mu(pad(FREQUENCIES, transmission))


@pytest.mark.parametrize("ports", [1, 3])
@pytest.mark.parametrize("factor", [rollett_k, edwards_sinsky_mu], ids=["k", "mu"])
def test_refuses_other_than_two_ports(ports, factor):
    s = np.full((len(FREQUENCIES), ports, ports), 0.1, dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCIES, unit="hz"), s=s, name="odd")
    with pytest.raises(ValueError, match="2-port"):
        factor(network)


def test_mu_refuses_an_open_loop_with_a_matched_output():
    # S12 S21 and S22 both zero leave mu as 1/0
    with pytest.raises(ValueError, match="undefined"):
        edwards_sinsky_mu(pad(FREQUENCIES, np.zeros(11)))
