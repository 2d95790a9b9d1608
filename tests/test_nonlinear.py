import math

import numpy as np
import pytest

from wralin.nonlinear import (
    best_code,
    extrema,
    gm_derivatives,
    imd3_from_taylor,
    null_codes,
    refer,
    sign_change,
    taylor_fit,
)
from wralin.spectrum import two_tone

V = np.linspace(-0.2, 0.2, 81)


@pytest.mark.parametrize("a3", [-0.8, 0.3], ids=["negative-a3", "positive-a3"])
def test_taylor_fit_recovers_a_cubic(a3):
    a1, a2 = 0.05, 0.2
    i = 1e-3 + a1 * V + a2 * V**2 + a3 * V**3
    assert taylor_fit(V, i, 0.1) == pytest.approx((a1, a2, a3), rel=1e-9)


def test_taylor_fit_keeps_a5_out_of_a3():
    # The fit runs to fifth order because a cubic-only fit folds a5 into a3
    a1, a2, a3, a4, a5 = 0.05, 0.2, -0.02, 1.5, 40.0
    i = a1 * V + a2 * V**2 + a3 * V**3 + a4 * V**4 + a5 * V**5
    assert taylor_fit(V, i, 0.1) == pytest.approx((a1, a2, a3), rel=1e-9)
    assert abs(taylor_fit(V, i, 0.1, order=3)[2] - a3) > 10 * abs(a3)


def test_taylor_fit_refuses_thin_or_uncovered_data():
    i = 0.05 * V
    with pytest.raises(ValueError, match="cover"):
        taylor_fit(V, i, 0.25)
    with pytest.raises(ValueError, match="cover"):
        taylor_fit(V[V >= -0.05], i[V >= -0.05], 0.1)
    with pytest.raises(ValueError, match="too few"):
        taylor_fit(V, i, 0.01)


def test_refer_scales_each_order():
    assert refer((1.0, 2.0, 3.0), 0.5, (10.0, 20.0, -30.0), 2.0) == pytest.approx(
        (0.5 + 20.0, 0.5 + 80.0, 0.375 - 240.0)
    )


def test_imd3_from_taylor_matches_a_two_tone_simulation():
    a1, a3, amplitude = 1.0, -0.1, 0.3
    expected = 20 * math.log10(0.75 * 0.1 * amplitude**3 / (a1 * amplitude - 2.25 * 0.1 * amplitude**3))
    assert imd3_from_taylor(a1, a3, amplitude) == pytest.approx(expected)

    t = np.linspace(0, 300e-9, 60001)
    x = amplitude * (np.cos(2 * np.pi * 900e6 * t) + np.cos(2 * np.pi * 910e6 * t))
    result = two_tone(t, a1 * x + a3 * x**3, 900e6, 910e6, 0, 300e-9)
    assert result["imd3_dbc"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize(
    "a3_by_code, code",
    [
        ([0.3, -0.02, 0.05, 0.2], 1),
        ([0.3, 0.05, -0.02, 0.2], 2),
        ({7: -0.05, 3: 0.2}, 7),
        ({7: 0.2, 3: -0.05}, 3),
        ({4: 0.1, 2: -0.1}, 2),
    ],
    ids=["sequence-1", "sequence-2", "mapping-high", "mapping-low", "tie"],
)
def test_best_code(a3_by_code, code):
    assert best_code(a3_by_code) == code


def test_sign_change():
    assert sign_change([0.3, 0.1, -0.2, -0.4]) == (True, [(1, 2)])
    assert sign_change({9: 0.1, 1: -0.3, 5: -0.1}) == (True, [(5, 9)])
    assert sign_change([0.3, 0.2, 0.1]) == (False, [])
    with pytest.raises(ValueError):
        best_code([])


def softplus_square(v, threshold=0.45, slope=0.05, scale=1e-3):
    # Weak-to-strong inversion shape with exact derivatives
    u = (v - threshold) / slope
    log_term = np.logaddexp(0, u)
    sigma = 1 / (1 + np.exp(-u))
    d_sigma = sigma * (1 - sigma)
    dd_sigma = d_sigma * (1 - 2 * sigma)
    current = scale * log_term**2
    gm = scale * 2 * log_term * sigma / slope
    gm1 = scale * (2 * sigma**2 + 2 * log_term * d_sigma) / slope**2
    gm2 = scale * (6 * sigma * d_sigma + 2 * log_term * dd_sigma) / slope**3
    return current, gm, gm1, gm2


def test_gm_derivatives_and_extrema():
    v = np.arange(0.0, 1.2 + 1e-9, 2e-3)
    current, gm_exact, gm1_exact, gm2_exact = softplus_square(v)
    gm, gm1, gm2 = gm_derivatives(v, current)
    assert np.allclose(gm, gm_exact, atol=1e-6 * gm_exact.max())
    assert np.allclose(gm1, gm1_exact, atol=1e-5 * np.abs(gm1_exact).max())
    assert np.allclose(gm2, gm2_exact, atol=1e-4 * np.abs(gm2_exact).max())

    dense = np.linspace(0.0, 1.2, 240_001)
    *_, dense_gm2 = softplus_square(dense)
    x1, x2 = dense[np.argmax(dense_gm2)], dense[np.argmin(dense_gm2)]
    assert x1 < x2
    peaks = extrema(v, gm2)
    assert peaks["x1"] == pytest.approx(x1, abs=5e-5)
    assert peaks["x2"] == pytest.approx(x2, abs=5e-5)
    assert peaks["separation"] == pytest.approx(x2 - x1, abs=1e-4)


def test_gm_derivatives_refuses_an_uneven_sweep():
    v = np.sort(np.random.default_rng(5).uniform(0.0, 1.2, 200))
    current, *_ = softplus_square(v)
    with pytest.raises(ValueError, match="uniform"):
        gm_derivatives(v, current)


def test_extrema_refuses_a_peak_at_the_sweep_end():
    # gm'' turns negative at 0.605 V and peaks at 0.657 V
    v = np.arange(0.0, 0.62 + 1e-9, 2e-3)
    *_, gm2 = softplus_square(v)
    with pytest.raises(ValueError, match="sweep end"):
        extrema(v, gm2)


@pytest.mark.parametrize(
    "a3_by_code, code",
    [
        ([-0.3, 0.02, 0.05, -0.2], 1),
        ([-0.3, 0.05, 0.02, -0.2], 2),
        ({5: 0.04, 6: -0.07}, 5),
        ({5: -0.07, 6: 0.04}, 6),
    ],
    ids=["positive-first", "positive-second", "positive-low", "positive-high"],
)
def test_best_code_with_a_positive_least_a3(a3_by_code, code):
    # A least |a3| of either sign must win, so a signed minimum would pick another code
    assert best_code(a3_by_code) == code


def test_null_codes_interpolate_between_neighbours():
    assert null_codes([0.3, 0.1, -0.3, -0.4]) == pytest.approx([1.25])
    assert null_codes([-0.3, -0.1, 0.3, 0.4]) == pytest.approx([1.25])
    assert null_codes({4: 0.2, 8: -0.6}) == pytest.approx([5.0])
    assert null_codes([0.2, -0.2, 0.2]) == pytest.approx([0.5, 1.5])
    assert null_codes([0.3, 0.2, 0.1]) == []


def test_taylor_fit_refuses_data_short_of_the_upper_span():
    i = 0.05 * V
    with pytest.raises(ValueError, match="cover"):
        taylor_fit(V[V <= 0.05], i[V <= 0.05], 0.1)


def test_taylor_fit_reads_only_inside_its_span():
    # Cubic inside +-0.1 V and wild beyond it, as a stage that leaves saturation
    a1, a2, a3 = 0.05, 0.2, -0.8
    i = a1 * V + a2 * V**2 + a3 * V**3
    wild = np.abs(V) > 0.1 + 1e-12
    i[wild] += 10 * (np.abs(V[wild]) - 0.1) ** 2
    assert taylor_fit(V, i, 0.1) == pytest.approx((a1, a2, a3), rel=1e-9)


def test_extrema_refuses_gm2_of_one_sign():
    v = np.linspace(0.3, 1.2, 91)
    with pytest.raises(ValueError, match="lacks"):
        extrema(v, 1e-3 + 0 * v)
    with pytest.raises(ValueError, match="lacks"):
        extrema(v, -1e-3 - v)
