import math

import numpy as np
import pytest

from wralin import interface

PERIOD = 31.25e-9
VDD = 1.8


def uneven_time(stop, seed=5, step=0.1e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, size=int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def clock(t, start=10e-9):
    phase = np.mod(t - start, PERIOD)
    return np.where((t >= start) & (phase < PERIOD / 2), VDD, 0.0)


def step_up(t, at, low=0.0, high=VDD, edge=0.1e-9):
    return low + (high - low) * np.clip((t - at) / edge, 0, 1)


def first_order(t, edge, start, final, tau):
    return final + (start - final) * np.exp(-np.clip(t - edge, 0, None) / tau)


# CROSSINGS

def test_crossings_find_each_edge_in_its_direction():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    x = np.array([0, 2, 2, 0, 0, 2], dtype=float)
    assert interface.crossings(t, x, 1.0) == pytest.approx([0.5, 4.5])
    assert interface.crossings(t, x, 1.0, rising=False) == pytest.approx([2.5])


def test_first_crossing_after_a_time():
    t = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    x = np.array([0, 2, 2, 0, 0, 2], dtype=float)
    assert interface.first_crossing(t, x, 1.0, 1.0) == pytest.approx(4.5)
    assert interface.first_crossing(t, x, 1.0, 3.0, rising=False) is None
    with pytest.raises(ValueError, match="outside"):
        interface.first_crossing(t, x, 1.0, 6.0)


def test_edges_between_counts_a_half_open_interval():
    t = uneven_time(200e-9)
    edges = interface.crossings(t, clock(t), VDD / 2)
    assert len(edges) == 7
    assert interface.edges_between(edges, 0, edges[2]) == 3
    assert interface.edges_between(edges, edges[2], edges[4]) == 2
    with pytest.raises(ValueError, match="backwards"):
        interface.edges_between(edges, 100e-9, 50e-9)


def test_held_sees_a_glitch():
    t = uneven_time(100e-9)
    x = np.full_like(t, VDD)
    assert interface.held(t, x, VDD / 2, 10e-9, 90e-9)
    x[(t > 50e-9) & (t < 51e-9)] = 0
    assert not interface.held(t, x, VDD / 2, 10e-9, 90e-9)
    assert interface.held(t, x, VDD / 2, 60e-9, 90e-9)
    assert not interface.held(t, x, VDD / 2, 60e-9, 90e-9, high=False)


# STEPS

@pytest.mark.parametrize("start, final", [(0.9, 0.8), (0.8, 0.9)], ids=["down", "up"])
def test_step_settling_to_two_percent_of_the_step(start, final):
    tau, edge = 100e-9, 1e-6
    t = uneven_time(3e-6, step=1e-9)
    x = first_order(t, edge, start, final, tau)
    result = interface.step_settling(t, x, edge, (0.5e-6, 1e-6), (2.5e-6, 3e-6), 0.02)
    assert result["settle"] == pytest.approx(tau * math.log(50), rel=5e-3)
    assert result["step"] == pytest.approx(final - start, rel=1e-3)


def test_step_settling_refuses_a_moving_level():
    tau, edge = 100e-9, 1e-6
    t = uneven_time(3e-6, step=1e-9)
    x = first_order(t, edge, 0.9, 0.8, tau) + 0.01 * np.sin(2 * np.pi * t / 0.2e-6)
    with pytest.raises(ValueError, match="moves"):
        interface.step_settling(t, x, edge, (0.5e-6, 1e-6), (2.5e-6, 3e-6), 0.02)


def test_level_settling_is_zero_inside_the_band():
    t = uneven_time(3e-6, step=1e-9)
    x = first_order(t, 1e-6, 12.0e-3, 12.1e-3, 50e-9)
    assert interface.level_settling(t, x, 1e-6, (2.5e-6, 3e-6), 0.02)["settle"] == 0.0


def test_level_settling_outside_the_band():
    tau = 50e-9
    t = uneven_time(3e-6, step=1e-9)
    x = first_order(t, 1e-6, 15e-3, 12e-3, tau)
    band = 0.02 * 12e-3
    result = interface.level_settling(t, x, 1e-6, (2.5e-6, 3e-6), 0.02)
    assert result["settle"] == pytest.approx(tau * math.log(3e-3 / band), rel=5e-3)
    assert result["final"] == pytest.approx(12e-3, rel=1e-4)


def test_level_settling_refuses_an_unsettled_trace():
    t = uneven_time(3e-6, step=1e-9)
    x = first_order(t, 1e-6, 15e-3, 12e-3, 1e-6)
    with pytest.raises(ValueError, match="not final"):
        interface.level_settling(t, x, 1e-6, (2.5e-6, 3e-6), 0.02)


# CAPACITANCE

@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_ramp_capacitance_of_a_known_capacitor(rising):
    capacitance, at = 12e-15, 10e-9
    t = uneven_time(20e-9, step=5e-12)
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    v = step_up(t, at, low, high, edge=0.2e-9)
    current = capacitance * np.gradient(v, t)
    assert interface.ramp_capacitance(t, current, v, at - 0.5e-9, at + 5e-9) == pytest.approx(capacitance, rel=1e-2)


def test_ramp_capacitance_refuses_no_ramp_and_a_wrong_sign():
    t = uneven_time(20e-9, step=5e-12)
    v = step_up(t, 10e-9, edge=0.2e-9)
    with pytest.raises(ValueError, match="no ramp"):
        interface.ramp_capacitance(t, np.zeros_like(t), v, 1e-9, 5e-9)
    with pytest.raises(ValueError, match="not a capacitance"):
        interface.ramp_capacitance(t, -1e-14 * np.gradient(v, t), v, 9e-9, 15e-9)


def test_admittance_of_a_parallel_rc():
    resistance, capacitance, frequency = 7.4e3, 0.06e-12, 10e6
    y = 1 / resistance + 2j * np.pi * frequency * capacitance
    port = interface.admittance(frequency, 1 / y, 1.0)
    assert port["resistance"] == pytest.approx(resistance, rel=1e-9)
    assert port["capacitance"] == pytest.approx(capacitance, rel=1e-9)
    with pytest.raises(ValueError, match="not a lossy capacitance"):
        interface.admittance(frequency, 1 / np.conj(y), 1.0)


# TRACKING

def test_tracking_ratios_and_slope():
    currents = np.array([40, 45, 50, 55, 60]) * 1e-6
    values = 13e-3 * (currents / 50e-6) ** 0.9
    result = interface.tracking(currents, values, 50e-6)
    assert result["slope"] == pytest.approx(0.9, rel=1e-9)
    assert result["ratios"][0] == pytest.approx(0.8 ** 0.9, rel=1e-9)
    assert result["ratios"][2] == pytest.approx(1.0)


def test_tracking_refuses_bad_sweeps():
    currents = np.array([40, 50, 60]) * 1e-6
    with pytest.raises(ValueError, match="rise"):
        interface.tracking(currents[::-1], [1, 2, 3], 50e-6)
    with pytest.raises(ValueError, match="outside"):
        interface.tracking(currents, [1, 2, 3], 70e-6)
    with pytest.raises(ValueError, match="one value each"):
        interface.tracking(currents, [1, 2], 50e-6)
    with pytest.raises(ValueError, match="positive"):
        interface.tracking(currents, [1, -2, 3], 50e-6)


# EN DIPS

EDGES = {"bias_en": 2, "cas_en": 18, "ready": 50}
DIP = (2000.0e-9, 2001.0e-9)


def outputs_after(t, dip_end, counts, cleared=True, skip=()):
    """Outputs high before the dip, low during it, and back after their counts of CLK edges."""
    edges = interface.crossings(t, clock(t), VDD / 2)
    after = edges[edges > dip_end]
    traces = {}
    for name, count in counts.items():
        x = np.full_like(t, VDD)
        if cleared and name not in skip:
            x[(t >= DIP[0]) & (t < after[count - 1] + 0.5e-9)] = 0.0
        traces[name] = x
    return edges, traces


def test_dip_outcomes():
    t = uneven_time(3.7e-6, step=0.5e-9)
    edges, restart = outputs_after(t, DIP[1], EDGES)
    assert interface.dip_outcome(t, edges, restart, VDD / 2, *DIP, EDGES) == "restart"
    _, ignored = outputs_after(t, DIP[1], EDGES, cleared=False)
    assert interface.dip_outcome(t, edges, ignored, VDD / 2, *DIP, EDGES) == "ignored"
    _, kept = outputs_after(t, DIP[1], EDGES, skip=("cas_en",))
    assert interface.dip_outcome(t, edges, kept, VDD / 2, *DIP, EDGES) == "partial"
    # READY back after 49 edges: the counter kept a count through the dip
    _, early = outputs_after(t, DIP[1], EDGES | {"ready": 49})
    assert interface.dip_outcome(t, edges, early, VDD / 2, *DIP, EDGES) == "partial"
    # every output cleared long after the dip, by something else, is no restart and was not ignored
    late = {name: np.where(t < 3.5e-6, VDD, 0.0) for name in EDGES}
    assert interface.dip_outcome(t, edges, late, VDD / 2, *DIP, EDGES) == "partial"


def test_dip_outcome_refuses_outputs_low_before_the_dip():
    t = uneven_time(3.7e-6, step=0.5e-9)
    edges, traces = outputs_after(t, DIP[1], EDGES)
    traces["ready"] = np.zeros_like(t)
    with pytest.raises(ValueError, match="not high"):
        interface.dip_outcome(t, edges, traces, VDD / 2, *DIP, EDGES)


def test_restart_threshold():
    outcomes = {50: "ignored", 100: "ignored", 150: "partial", 200: "restart", 300: "restart"}
    result = interface.restart_threshold(outcomes)
    assert result == {"restart": 200, "ignored": 100, "partial": [150]}
    # a restart below a partial dip does not count
    outcomes = {50: "ignored", 100: "restart", 150: "partial", 200: "restart"}
    assert interface.restart_threshold(outcomes)["restart"] == 200


def test_restart_threshold_refuses():
    with pytest.raises(ValueError, match="did not restart"):
        interface.restart_threshold({50: "restart", 100: "partial"})
    with pytest.raises(ValueError, match="unknown"):
        interface.restart_threshold({50: "maybe", 100: "restart"})
    with pytest.raises(ValueError, match="no dips"):
        interface.restart_threshold({})
