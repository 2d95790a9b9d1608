import math

import numpy as np
import pytest

from wralin.spectrum import available_dbm, power_dbm, resample, tone_amplitudes, two_tone

F1, F2 = 900e6, 910e6
START, STOP = 20e-9, 320e-9


def uneven_time(stop=325e-9, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 6e-12, size=int(stop / 3e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def two_tone_signal(t, low_dbc, high_dbc, tone1=0.5, tone2=0.4):
    # IM3 levels are set against the mean power of the two tones
    reference = math.sqrt((tone1**2 + tone2**2) / 2)
    low = reference * 10 ** (low_dbc / 20)
    high = reference * 10 ** (high_dbc / 20)
    rng = np.random.default_rng(7)
    phases = rng.uniform(0, 2 * np.pi, size=6)
    components = [
        (tone1, F1),
        (tone2, F2),
        (low, 2 * F1 - F2),
        (high, 2 * F2 - F1),
        (0.05, F2 - F1),    # second-order products off the measured bins
        (0.03, F1 + F2),
    ]
    v = 0.9 + sum(amplitude * np.cos(2 * np.pi * f * t + phase)
                  for (amplitude, f), phase in zip(components, phases))
    return v, (tone1, tone2, low, high)


@pytest.mark.parametrize(
    "low_dbc, high_dbc, worse",
    [(-40.0, -47.0, "2f1-f2"), (-47.0, -40.0, "2f2-f1")],
    ids=["low-worse", "high-worse"],
)
def test_two_tone_known_levels(low_dbc, high_dbc, worse):
    t = uneven_time()
    v, (tone1, tone2, low, high) = two_tone_signal(t, low_dbc, high_dbc)
    result = two_tone(t, v, F1, F2, START, STOP)
    assert result["f1"] == pytest.approx(tone1, rel=1e-3)
    assert result["f2"] == pytest.approx(tone2, rel=1e-3)
    assert result["2f1-f2"] == pytest.approx(low, rel=1e-3)
    assert result["2f2-f1"] == pytest.approx(high, rel=1e-3)
    assert result["worse"] == worse
    assert result["imd3_dbc"] == pytest.approx(-40.0, abs=0.01)


def test_amplitude_is_peak_not_rms():
    t = uneven_time()
    v = 0.25 * np.sin(2 * np.pi * F1 * t)
    assert tone_amplitudes(t, v, [F1], START, STOP)[0] == pytest.approx(0.25, rel=1e-4)


def test_non_coherent_record_fails():
    t = uneven_time()
    v, _ = two_tone_signal(t, -40, -40)
    with pytest.raises(ValueError, match="whole number"):
        two_tone(t, v, F1, F2, START, STOP + 0.05e-9)


def test_window_outside_data_fails():
    t = uneven_time(stop=310e-9)
    v, _ = two_tone_signal(t, -40, -40)
    with pytest.raises(ValueError, match="outside"):
        two_tone(t, v, F1, F2, START, STOP)
    with pytest.raises(ValueError, match="outside"):
        resample(t, v, -1e-9, 50e-9, 100)


def test_resample_is_half_open_and_exact_on_a_cubic():
    t = np.array([0.0, 1.0, 3.0, 4.0, 4.0, 6.0])
    v = t**3 - 2 * t + 1
    grid, values = resample(t, v, 0.0, 4.0, 8)
    assert grid[-1] == pytest.approx(3.5)
    assert np.allclose(values, grid**3 - 2 * grid + 1)


def envelope_time(step, stop=345e-9, depth=0.45):
    """Solver-like time points whose step shrinks with the two-tone envelope."""
    t = [0.0]
    while t[-1] < stop:
        envelope = abs(math.cos(math.pi * (F2 - F1) * t[-1]))
        t.append(t[-1] + step * (1 - depth + depth * envelope))
    return np.array(t)


@pytest.mark.parametrize("step", [2e-12, 4e-12], ids=["2ps", "4ps"])
def test_a_known_cubic_keeps_its_im3_near_minus_90_dbc(step):
    # y = x + a3 x^3 on two tones of 0.1 V: the tones carry 9/4 a3 A^3 and each product 3/4 a3 A^3
    amplitude, ratio = 0.1, 10 ** (-90 / 20)
    a3 = ratio / (0.75 * amplitude**2 - ratio * 2.25 * amplitude**2)
    exact = 20 * math.log10(0.75 * a3 * amplitude**3 / (amplitude + 2.25 * a3 * amplitude**3))
    t = envelope_time(step)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 0.3))
    result = two_tone(t, x + a3 * x**3, F1, F2, 40e-9, 340e-9)
    assert exact == pytest.approx(-90.0, abs=1e-6)
    assert result["imd3_dbc"] == pytest.approx(exact, abs=0.01)


def test_a_settling_gain_stays_out_of_the_products():
    # A gain that settles by 0.1 % with 150 ns from the record's start reads -74 dBc products
    # 0.5 dB off in a plain 100 ns record, and the windowed 300 ns record within 0.02 dB.
    t = envelope_time(4e-12, stop=400e-9, depth=0.0)
    gain = 1 + 1e-3 * np.exp(-(t - 40e-9) / 150e-9)
    tones = 0.1 * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 0.3))
    product = 0.1 * 10 ** (-74 / 20)
    products = product * (np.cos(2 * np.pi * (2 * F1 - F2) * t + 1.1) + np.cos(2 * np.pi * (2 * F2 - F1) * t + 0.4))
    result = two_tone(t, gain * tones + products, F1, F2, 40e-9, 340e-9)
    assert result["imd3_dbc"] == pytest.approx(-74.0, abs=0.02)


def test_a_record_too_short_for_the_window_fails():
    t = uneven_time()
    v, _ = two_tone_signal(t, -40, -40)
    with pytest.raises(ValueError, match="tone spacing"):
        two_tone(t, v, F1, F2, START, START + 200e-9)


def test_power_conversions():
    assert power_dbm(1.0, 50.0) == pytest.approx(10.0)
    assert available_dbm(2.0, 50.0) == pytest.approx(10.0)
    assert available_dbm(0.2, 50.0) == pytest.approx(power_dbm(0.1, 50.0))
    with pytest.raises(ValueError):
        power_dbm(1.0, 0.0)
