import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from wralin import stability
from wralin.stability import (edwards_sinsky_mu, k_min, largest_stable, least_case, limit_lines, mu_min,
                              read_two_port, rollett_k)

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


# PADDLE-TO-BOARD LIMIT BY BISECTION
LOW, HIGH, STEPS = 0.0, 2.0, 7
RESOLUTION = (HIGH - LOW) / 2**STEPS
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.]")


def falling(crossing, slope=0.5):
    return lambda value: 1 + slope * (crossing - value)


@pytest.mark.parametrize("crossing", [0.013, 0.8, 1.3, 1.99])
def test_bisection_finds_a_known_crossing(crossing):
    limit = largest_stable(falling(crossing), LOW, HIGH, STEPS)
    assert limit.status == "crossing"
    assert limit.stable < crossing <= limit.unstable
    assert limit.unstable - limit.stable == pytest.approx(RESOLUTION)
    assert len(limit.points) == 2 + STEPS
    assert limit_lines(limit, "board_ground_nh_max", "nH") == [f"board_ground_nh_max = {limit.stable:.10g}"]


def test_bisection_counts_k_of_exactly_one_as_unstable():
    limit = largest_stable(falling(0.5), LOW, HIGH, STEPS)
    assert limit.stable < 0.5 == limit.unstable


@pytest.mark.parametrize("k, status, stable, unstable, least", [
    (lambda value: 0.85 - 0.1 * value, "below", None, LOW, "0.85"),
    (lambda value: 1.5 - 0.1 * value, "above", HIGH, None, "1.3"),
], ids=["below-at-both-ends", "above-at-both-ends"])
def test_bisection_with_no_crossing_gives_no_figure(k, status, stable, unstable, least):
    limit = largest_stable(k, LOW, HIGH, STEPS)
    assert (limit.status, limit.stable, limit.unstable) == (status, stable, unstable)
    lines = limit_lines(limit, "board_ground_nh_max", "nH")
    assert not any(FIGURE.match(line) for line in lines)
    assert "not found" in lines[0] and least in lines[0]


@pytest.mark.parametrize("known", [(0.3, 0.9), (1.5, 1.1)], ids=["unstable-below", "stable-above"])
def test_a_contradicting_point_withholds_the_figure(known):
    limit = largest_stable(falling(0.8), LOW, HIGH, STEPS)
    lines = limit_lines(limit, "board_ground_nh_max", "nH", known)
    assert not any(FIGURE.match(line) for line in lines)
    assert "not fall steadily" in lines[0]


def test_an_agreeing_point_keeps_the_figure():
    limit = largest_stable(falling(0.8), LOW, HIGH, STEPS)
    assert FIGURE.match(limit_lines(limit, "board_ground_nh_max", "nH", (0.2, 1.3))[0])


@pytest.mark.parametrize("value", [np.nan, np.inf, None, "1.2", True], ids=["nan", "inf", "none", "text", "bool"])
def test_bisection_refuses_a_garbled_k(value):
    with pytest.raises(ValueError, match="finite number"):
        largest_stable(lambda _: value, LOW, HIGH, STEPS)


@pytest.mark.parametrize("low, high, steps", [(2.0, 0.0, 7), (0.0, 0.0, 7), (0.0, np.inf, 7), (0.0, 2.0, 0),
                                              (0.0, 2.0, 2.5)], ids=["reversed", "empty", "open", "no-steps", "half-steps"])
def test_bisection_refuses_a_bad_bracket(low, high, steps):
    with pytest.raises(ValueError):
        largest_stable(falling(0.8), low, high, steps)


# WORST OF NAMED CASES
@pytest.mark.parametrize("order", [(0.5, 0.6, 0.7, 0.8), (0.8, 0.7, 0.6, 0.5)], ids=["worst-last", "worst-first"])
def test_least_case_names_the_worst(order):
    cases = {f"case{index}": pad(FREQUENCIES, np.full(11, a)) for index, a in enumerate(order)}
    least = least_case(cases, 0.8e9, 1.0e9)
    assert least.case == f"case{order.index(0.8)}"
    assert least.k == pytest.approx(pad_k(0.8))


def test_least_case_refuses_no_cases():
    with pytest.raises(ValueError):
        least_case({}, 0.8e9, 1.0e9)


# TOUCHSTONE FILES
def test_read_two_port_of_the_6db_pad():
    network = read_two_port(HERE / "cases" / "tpad_6db.s2p")
    assert np.allclose(rollett_k(network), pad_k(0.5), rtol=1e-6)


def test_read_two_port_refuses_too_few_points():
    with pytest.raises(ValueError, match="points"):
        read_two_port(HERE / "cases" / "tpad_6db.s2p", points=991)


def test_read_two_port_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_two_port(tmp_path / "code0.s2p")


@pytest.mark.parametrize("text", ["", "# Hz S RI R 50\n1e8 0.1 0.2\n", "# Hz S RI R 50\n1e8" + " 0.1" * 8 + "\n2e8 0.1\n",
                                  "ngspice stopped\n"], ids=["empty", "lone-short-row", "short-last-row", "no-header"])
def test_read_two_port_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "code0.s2p"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_two_port(path)


# MASON'S U AND PASSIVITY
def from_y(y11, y12, y21, y22, frequencies=FREQUENCIES, name="two-port"):
    y = np.zeros((len(frequencies), 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y11, y12, y21, y22
    s = skrf.network.y2s(y, z0=50)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, name=name)


@pytest.mark.parametrize("y12, u", [(-0.01, 0.0121 / (4 * 1.4e-3)), (-0.001, 0.101**2 / (4 * 5e-4))],
                         ids=["strong-feedback", "weak-feedback"])
def test_mason_u_of_a_transconductance(y12, u):
    # U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)), 20 mS at each port and 100 mS forward
    network = from_y(0.02, y12, 0.1, 0.02)
    assert np.allclose(stability.mason_u(network), u, rtol=1e-6)
    assert stability.active(network).all()


def test_mason_u_of_a_lossy_reciprocal_network_is_zero():
    network = pad(FREQUENCIES, np.full(11, 0.5))
    assert np.allclose(stability.mason_u(network), 0, atol=1e-12)
    assert not stability.active(network).any()


def test_mason_u_below_one_is_passive():
    # 0.0101^2 / (4 (4e-4 + 1e-6)) = 0.0636
    network = from_y(0.02, -1e-4, 0.01, 0.02)
    assert np.allclose(stability.mason_u(network), 0.0101**2 / (4 * 4.01e-4), rtol=1e-6)
    assert not stability.active(network).any()


def test_a_negative_u_counts_as_active():
    # positive feedback: g11 g22 - g12 g21 = 4e-4 - 1e-3 < 0
    network = from_y(0.02, 0.01, 0.1, 0.02)
    assert np.allclose(stability.mason_u(network), 0.0081 / (4 * -6e-4), rtol=1e-6)
    assert stability.active(network).all()


@pytest.mark.parametrize("y11, y22", [(-0.01, 0.05), (0.05, -0.01)], ids=["port-1", "port-2"])
def test_a_negative_port_conductance_counts_as_active(y11, y22):
    network = from_y(y11, 0.001, 0.001, y22)
    assert np.allclose(stability.mason_u(network), 0, atol=1e-12)
    assert stability.active(network).all()


def test_mason_u_refuses_bad_input():
    with pytest.raises(ValueError, match="S12"):
        stability.mason_u(pad(FREQUENCIES, np.zeros(11)))
    transmission = np.full(11, 0.5, dtype=complex)
    transmission[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        stability.mason_u(pad(FREQUENCIES, transmission))


def test_mason_u_of_the_hfet102_agrees_with_its_admittances():
    network = skrf.Network(str(HERE / "fixtures" / "pozar_hfet102.s2p"))
    y = network.y[0]
    u = abs(y[1, 0] - y[0, 1]) ** 2 / (4 * (y[0, 0].real * y[1, 1].real - y[0, 1].real * y[1, 0].real))
    assert stability.mason_u(network)[0] == pytest.approx(u, rel=1e-9)


BAND = np.linspace(1e9, 11e9, 11)


def points(kinds, name="two-port"):
    """One point a frequency of BAND: ("amp", g) is 20 mS ports, y12 = -1 mS and y21 = g mS,
    active above 41 mS with K = 800 / g + 1; ("pad", a) is a matched pad, passive, K = (1 + a^4) / 2a^2."""
    s = np.zeros((len(kinds), 2, 2), dtype=complex)
    for index, (kind, value) in enumerate(kinds):
        if kind == "amp":
            y = np.array([[[0.02, -0.001], [value * 1e-3, 0.02]]], dtype=complex)
            s[index] = skrf.network.y2s(y, z0=50)[0]
        else:
            s[index, 0, 1] = s[index, 1, 0] = value
    return skrf.Network(frequency=skrf.Frequency.from_f(BAND[:len(kinds)], unit="hz"), s=s, name=name)


AMP, PAD = "amp", "pad"


def test_the_point_kinds_have_their_stated_u():
    network = points([(AMP, 60), (AMP, 30), (PAD, 0.95)])
    u = stability.mason_u(network)
    assert u[0] == pytest.approx(0.061**2 / (4 * 4.6e-4))
    assert u[1] == pytest.approx(0.031**2 / (4 * 4.3e-4))
    assert list(stability.active(network)) == [True, False, False]
    assert stability.rollett_k(network)[0] == pytest.approx(800 / 60 + 1, rel=1e-6)
    assert stability.rollett_k(network)[2] == pytest.approx((1 + 0.95**4) / (2 * 0.95**2), rel=1e-6)


@pytest.mark.parametrize("order", [0, 1], ids=["first-later", "second-later"])
def test_passive_above_names_the_point_after_the_last_active_one(order):
    early = points([(AMP, 60), (AMP, 60), (PAD, 0.5), (AMP, 60)] + [(PAD, 0.5)] * 7, "early")
    late = points([(AMP, 60)] * 6 + [(PAD, 0.5)] * 5, "late")
    networks = [early, late] if order == 0 else [late, early]
    passive = stability.passive_above(networks)
    assert passive.last_active == pytest.approx(6e9)
    assert passive.frequency == pytest.approx(7e9)


def test_passive_above_refuses_u_above_one_at_the_top():
    with pytest.raises(ValueError, match="top of the sweep"):
        stability.passive_above([points([(PAD, 0.5)] * 10 + [(AMP, 60)])])


def test_least_active_skips_passive_points():
    # the pads' K of 1.005 lies below every active point's and must not be judged
    network = points([(PAD, 0.95), (AMP, 60), (AMP, 80), (AMP, 60), (PAD, 0.95)])
    value, frequency, index = stability.least_active([network], stability.rollett_k)
    assert frequency == pytest.approx(3e9)
    assert value == pytest.approx(800 / 80 + 1)
    assert index == 0


@pytest.mark.parametrize("kinds", [[(AMP, 60)] * 4 + [(AMP, 80)], [(AMP, 80)] + [(AMP, 60)] * 4],
                         ids=["top", "bottom"])
def test_least_active_refuses_a_least_on_an_active_edge(kinds):
    with pytest.raises(ValueError, match="edge"):
        stability.least_active([points(kinds)], stability.rollett_k)


def test_least_active_keeps_a_least_on_a_passive_edge():
    # the pad on the top edge has the least K of all, and is passive
    network = points([(AMP, 60), (AMP, 80), (AMP, 60), (PAD, 0.95)])
    assert stability.least_active([network], stability.rollett_k)[1] == pytest.approx(2e9)


def test_least_active_keeps_a_least_on_the_low_edge_when_told():
    network = points([(AMP, 80)] + [(AMP, 60)] * 3 + [(PAD, 0.5)])
    value, frequency, _ = stability.least_active([network], stability.rollett_k, low_edge=True)
    assert frequency == pytest.approx(1e9)
    assert value == pytest.approx(800 / 80 + 1)
    with pytest.raises(ValueError, match="edge"):
        stability.least_active([points([(AMP, 60)] * 3 + [(AMP, 80)])], stability.rollett_k, low_edge=True)


def test_least_active_refuses_networks_without_an_active_point():
    with pytest.raises(ValueError, match="nothing was judged"):
        stability.least_active([points([(PAD, 0.5)] * 5)], stability.rollett_k)


@pytest.mark.parametrize("order", [(60, 80), (80, 60)], ids=["second-worse", "first-worse"])
def test_active_margins_name_the_worst_case(order):
    cases = {f"case{g}": points([(AMP, 45), (AMP, g), (AMP, 45), (PAD, 0.5)]) for g in order}
    margins = stability.active_margins(cases)
    assert margins.k.case == margins.mu.case == "case80"
    assert margins.k.frequency == margins.mu.frequency == pytest.approx(2e9)
    assert margins.k.k == pytest.approx(800 / 80 + 1)
    assert margins.mu.k == pytest.approx(edwards_sinsky_mu(cases["case80"])[1])
    assert margins.passive == pytest.approx(4e9)
