import math

import numpy as np
import pytest

from wralin.figures import delivered_dbm, gain_db, improvement_db, macro_power_mw, rise_time


# GAIN AND POWER

def test_gain_of_a_matched_tone():
    # 1 V open circuit behind 50 ohm makes 0.5 V across a matched load, 0 dB of transducer gain
    assert gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert gain_db(5.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    assert gain_db(0.5, 2.0) == pytest.approx(-20 * math.log10(2), abs=1e-12)


def test_delivered_power_of_a_port():
    # 1 V peak across 50 ohm is 10 mW, and a reactive phasor delivers nothing
    assert delivered_dbm(1.0, 1 / 50) == pytest.approx(10.0, abs=1e-12)
    assert delivered_dbm(1.0, (1 + 1j) / 50) == pytest.approx(10.0, abs=1e-12)
    with pytest.raises(ValueError, match="no power"):
        delivered_dbm(1.0, 1j / 50)


def test_macro_power_leaves_out_the_reference():
    assert macro_power_mw(1.8, 14.05e-3, 50e-6) == pytest.approx(25.2, rel=1e-12)
    assert macro_power_mw(2.0, 1e-3, 0.5e-3) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ValueError, match="does not exceed"):
        macro_power_mw(1.8, 40e-6, 50e-6)
    with pytest.raises(ValueError, match="not positive"):
        macro_power_mw(0.0, 1e-3, 50e-6)


# BYPASS COMPARISON

def run(imd3, power=-21.0, gate=0.9):
    return {"imd3_dbc": imd3, "delivered_dbm": power, "gate_dc": gate}


@pytest.mark.parametrize("trimmed, bypass, expected", [(-67.0, -51.0, 16.0), (-50.0, -55.0, -5.0)],
                         ids=["improved", "worse"])
def test_improvement_is_bypass_less_trimmed(trimmed, bypass, expected):
    assert improvement_db(run(trimmed), run(bypass)) == pytest.approx(expected)


@pytest.mark.parametrize("step", [0.099, -0.099])
def test_improvement_inside_the_power_limit(step):
    assert improvement_db(run(-67.0), run(-51.0, power=-21.0 + step)) == pytest.approx(16.0)


@pytest.mark.parametrize("step", [0.101, -0.101])
def test_improvement_refused_outside_the_power_limit(step):
    with pytest.raises(ValueError, match="delivered power differs by 0.101 dB"):
        improvement_db(run(-67.0), run(-51.0, power=-21.0 + step))


@pytest.mark.parametrize("step", [0.99e-3, -0.99e-3])
def test_improvement_inside_the_gate_limit(step):
    assert improvement_db(run(-67.0), run(-51.0, gate=0.9 + step)) == pytest.approx(16.0)


@pytest.mark.parametrize("step", [1.01e-3, -1.01e-3])
def test_improvement_refused_outside_the_gate_limit(step):
    with pytest.raises(ValueError, match="main gate differs by 1.01 mV"):
        improvement_db(run(-67.0), run(-51.0, gate=0.9 + step))


# READY DETECTION

T = np.linspace(0, 2e-6, 2001)


def test_rise_time_interpolates_the_crossing():
    ready = np.clip((T - 1.0e-6) / 0.1e-9, 0, 1) * 1.8
    assert rise_time(T, ready, 0.9) == pytest.approx(1.0e-6 + 0.5e-9, abs=1e-12)


def test_rise_time_after_an_earlier_pulse():
    ready = 1.8 * (((T > 0.2e-6) & (T < 0.3e-6)) | (T > 1.5e-6))
    assert rise_time(T, ready, 0.9) == pytest.approx(0.2e-6, abs=1.01e-9)
    assert rise_time(T, ready, 0.9, after=0.5e-6) == pytest.approx(1.5e-6, abs=1.01e-9)


def test_rise_time_of_a_trace_that_stays_low():
    assert rise_time(T, np.full(T.size, 0.85), 0.9) is None


def test_rise_time_refuses_bad_traces():
    with pytest.raises(ValueError, match="monotonic"):
        rise_time(T[::-1], np.zeros(T.size), 0.9)
    with pytest.raises(ValueError, match="equal length"):
        rise_time(T, np.zeros(T.size - 1), 0.9)
    with pytest.raises(ValueError, match="outside data"):
        rise_time(T, np.zeros(T.size), 0.9, after=3e-6)
