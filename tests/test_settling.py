import math

import numpy as np
import pytest

from wralin import settling
from wralin.settling import drift, final_level, settle_time, wake_settling, window_mean

ACTIVE, OFF = 2e-3, 1e-7


def uneven_time(stop, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-9, 0.25e-9, size=int(stop / 0.1e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def first_order(t, edge, start, final, tau):
    elapsed = np.clip(t - edge, 0, None)
    return final + (start - final) * np.exp(-elapsed / tau)


def test_first_order_two_percent_time():
    tau, edge = 10e-9, 50e-9
    t = uneven_time(300e-9)
    i = first_order(t, edge, 0.0, ACTIVE, tau)
    assert settle_time(t, i, edge, ACTIVE, 0.02 * ACTIVE) == pytest.approx(
        tau * math.log(50), rel=2e-3
    )


def test_flat_trace_is_refused():
    # Cascode stuck off, Iq stays near 0.1 uA, 2% band taken from that (DR-10)
    t = uneven_time(300e-9)
    i = OFF * (1 + 1e-3 * np.sin(2 * np.pi * t / 40e-9))
    with pytest.raises(ValueError, match="never leaves"):
        settle_time(t, i, 50e-9, OFF, 0.02 * OFF)


def test_unsettled_trace_is_refused():
    t = uneven_time(300e-9)
    i = first_order(t, 50e-9, 0.0, ACTIVE, 100e-9)
    with pytest.raises(ValueError, match="not settled"):
        settle_time(t, i, 50e-9, ACTIVE, 0.02 * ACTIVE)


def enable_pulse(t, rise, fall, tau_rise, tau_fall):
    i = np.full_like(t, OFF)
    on = (t >= rise) & (t < fall)
    i[on] = first_order(t[on], rise, OFF, ACTIVE, tau_rise)
    after = t >= fall
    level_at_fall = first_order(np.array([fall]), rise, OFF, ACTIVE, tau_rise)[0]
    i[after] = first_order(t[after], fall, level_at_fall, OFF, tau_fall)
    return i


@pytest.mark.parametrize(
    "tau_rise, tau_fall, slower",
    [(20e-9, 5e-9, "rise"), (5e-9, 20e-9, "fall")],
    ids=["rise-slower", "fall-slower"],
)
def test_wake_settling_picks_the_slower_edge(tau_rise, tau_fall, slower):
    t = uneven_time(1000e-9)
    i = enable_pulse(t, 100e-9, 600e-9, tau_rise, tau_fall)
    result = wake_settling(t, i, 100e-9, 600e-9, (450e-9, 600e-9), (900e-9, 1000e-9))

    band = 0.02 * ACTIVE
    expected = {
        "rise": tau_rise * math.log((ACTIVE - OFF) / band),
        "fall": tau_fall * math.log((ACTIVE - OFF) / band),
    }
    assert result["rise"] == pytest.approx(expected["rise"], rel=2e-3)
    assert result["fall"] == pytest.approx(expected["fall"], rel=2e-3)
    assert result["settle"] == result[slower]


def test_wake_settling_with_supply_sign_and_fall_first():
    # Source current i(vdd) is negative, and this trace starts awake
    t = uneven_time(1000e-9)
    i = -(ACTIVE + OFF - enable_pulse(t, 100e-9, 600e-9, 5e-9, 20e-9))
    result = wake_settling(t, i, 600e-9, 100e-9, (900e-9, 1000e-9), (450e-9, 600e-9))
    assert result["rise"] == pytest.approx(20e-9 * math.log((ACTIVE - OFF) / (0.02 * ACTIVE)), rel=2e-3)
    assert result["fall"] == pytest.approx(5e-9 * math.log((ACTIVE - OFF) / (0.02 * ACTIVE)), rel=2e-3)
    assert result["settle"] == result["rise"]


def test_wake_settling_refuses_a_stage_that_never_woke():
    t = uneven_time(1000e-9)
    i = np.full_like(t, OFF)
    with pytest.raises(ValueError):
        wake_settling(t, i, 100e-9, 600e-9, (450e-9, 600e-9), (900e-9, 1000e-9))


def test_window_mean_weights_uneven_steps():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    i = np.array([1.0, 1.0, 5.0, 1.0, 1.0])
    assert window_mean(t, i, 0.0, 4.0) == pytest.approx((4.0 + 0.4) / 4.0)
    with pytest.raises(ValueError):
        window_mean(t, i, 0.0, 5.0)


def test_running_mean_removes_clock_ripple():
    period = 31.25e-9
    t = np.sort(np.concatenate((np.linspace(0, 2e-6, 20001), np.random.default_rng(5).uniform(0, 2e-6, 3000))))
    level = np.where(t < 1e-6, 1e-3, 3e-3)
    ripple = 2e-3 * np.sin(2 * np.pi * t / period)
    times, mean = settling.running_mean(t, level + ripple, period)
    assert times[0] >= period
    steady = (times > 0.2e-6) & (times < 0.9e-6)
    assert np.allclose(mean[steady], 1e-3, atol=2e-5)
    late = times > 1.1e-6
    assert np.allclose(mean[late], 3e-3, atol=2e-5)


def test_running_mean_refuses_a_period_longer_than_the_trace():
    with pytest.raises(ValueError):
        settling.running_mean([0, 1e-9, 2e-9], [1, 1, 1], 5e-9)


def test_wake_settling_names_a_spike_as_no_wake():
    # Stage never woke: the off level with a 20-fold logic spike every 25 ns, whole periods
    # in both windows, so the two means agree however large the spikes are (DR-10)
    t = np.linspace(0, 1000e-9, 10001)
    i = np.where(np.mod(np.round(t / 0.1e-9), 250) < 10, 20 * OFF, OFF)
    with pytest.raises(ValueError, match="no wake"):
        wake_settling(t, i, 100e-9, 600e-9, (450e-9, 600e-9), (900e-9, 1000e-9))


def test_time_running_backwards_is_refused():
    t = np.array([0.0, 1e-9, 3e-9, 2e-9, 4e-9])
    i = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(ValueError, match="not monotonic"):
        settle_time(t, i, 0.5e-9, 1.0, 0.02)
    with pytest.raises(ValueError, match="not monotonic"):
        window_mean(t, i, 0.0, 4e-9)


def test_traces_of_unequal_length_are_refused():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError, match="equal length"):
        settle_time(t, np.ones(10), 1e-9, 1.0, 0.02)
    with pytest.raises(ValueError, match="equal length"):
        drift(t, np.ones(12), 1e-9, 5e-9)


@pytest.mark.parametrize("edge", [-1e-9, 300e-9, 400e-9], ids=["before", "at-end", "after"])
def test_edge_outside_the_data_is_refused(edge):
    t = uneven_time(300e-9)
    i = first_order(t, 50e-9, 0.0, ACTIVE, 10e-9)
    with pytest.raises(ValueError, match="not inside data"):
        settle_time(t, i, edge, ACTIVE, 0.02 * ACTIVE)


def ramp(t, start, stop, level, change):
    # level with a linear drift of `change` (peak to peak) across [start, stop]
    return level + change * np.clip((t - start) / (stop - start), 0, 1)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_drifting_final_level_is_refused(sign):
    t = uneven_time(1000e-9)
    i = ramp(t, 500e-9, 1000e-9, ACTIVE, sign * 0.0051 * ACTIVE)
    with pytest.raises(ValueError, match="not final"):
        final_level(t, i, 500e-9, 1000e-9, 0.005)


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_final_level_just_inside_is_kept(sign):
    t = uneven_time(1000e-9)
    i = ramp(t, 500e-9, 1000e-9, ACTIVE, sign * 0.0049 * ACTIVE)
    assert final_level(t, i, 500e-9, 1000e-9, 0.005) == pytest.approx(ACTIVE * (1 + sign * 0.00245), rel=1e-6)


def test_final_level_of_a_negative_supply_current():
    # i(vdd) is negative; the limit is taken on the magnitude
    t = uneven_time(1000e-9)
    i = -ramp(t, 500e-9, 1000e-9, ACTIVE, 0.0051 * ACTIVE)
    with pytest.raises(ValueError, match="not final"):
        final_level(t, i, 500e-9, 1000e-9, 0.005)


def test_drift_sees_a_peak_inside_the_window():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert drift(t, np.array([1.0, 1.0, 3.0, 1.0, 1.0]), 0.5, 3.5) == pytest.approx(2.0)
    assert drift(t, np.array([1.0, 1.0, -1.0, 1.0, 1.0]), 0.5, 3.5) == pytest.approx(2.0)
    assert drift(t, np.array([1.0, 1.0, 3.0, 1.0, 1.0]), 2.5, 4.0) == pytest.approx(1.0)


def test_drift_window_outside_the_data_is_refused():
    t = np.linspace(0, 4.0, 5)
    with pytest.raises(ValueError, match="outside data"):
        drift(t, np.ones(5), 1.0, 5.0)
    with pytest.raises(ValueError, match="empty window"):
        final_level(t, np.ones(5), 2.0, 2.0, 0.005)
