import math

import numpy as np
import pytest

from wralin import largesignal

F1 = 900e6


def compressed(power):
    # flat 13 dB of gain, falling 0.5 dB a dB above -5 dBm: 1 dB down at -3 dBm in, 9 dBm out
    return power + 13 - 0.5 * np.maximum(0, power - (-5))


def record(lines, duration=340e-9, step=4e-12):
    time = np.linspace(0, duration, int(round(duration / step)) + 1)
    return time, sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                     for frequency, amplitude, phase in lines)


def test_compression_known_point():
    power = np.arange(-30.0, 5.0, 2.0)
    point = largesignal.compression_point(power, compressed(power))
    assert point["input_dbm"] == pytest.approx(-3, abs=0.01)
    assert point["output_dbm"] == pytest.approx(9, abs=0.01)
    assert point["gain_db"] == pytest.approx(13, abs=1e-9)


def test_compression_after_expansion():
    # 0.5 dB of expansion near -10 dBm does not move the reference off the lowest point
    power = np.array([-30.0, -20, -10, -6, -4, -2, 0])
    output = compressed(power) + np.where(power == -10, 0.5, 0)
    assert largesignal.compression_point(power, output)["input_dbm"] == pytest.approx(-3, abs=0.01)


def test_compression_two_decibels():
    power = np.arange(-30.0, 5.0, 2.0)
    assert largesignal.compression_point(power, compressed(power), 2)["input_dbm"] == pytest.approx(-1, abs=0.01)


@pytest.mark.parametrize("power, output", [
    ([-30, -20, -10], [-17, -7, 3]),                         # never compresses
    ([-30, -20], [-17, -8]),                                 # too short
    ([-30, -10, -20, 0], [-17, 3, -7, 11]),                  # out of order
    ([-30, -20, -10, 0], [-17, float("nan"), 2, 11]),        # garbled
    ([-30, -20, -10, 0], [-17, -7, 3]),                      # lengths differ
])
def test_compression_refuses(power, output):
    with pytest.raises(ValueError):
        largesignal.compression_point(power, output)


@pytest.mark.parametrize("expected", [1.7, -1.0, 3.0])
def test_slope_known(expected):
    power = np.arange(-30.0, -9.0, 2.0)
    fit = largesignal.slope(power, -40 + expected * (power + 20), -26, -12)
    assert fit["slope"] == pytest.approx(expected, abs=1e-9)
    assert fit["intercept"] == pytest.approx(-40 + 20 * expected, abs=1e-9)
    assert fit["worst_residual_db"] < 1e-9


def test_slope_uses_only_the_span():
    # points outside -26 to -12 dBm lie off the line and must not pull the fit
    power = np.arange(-30.0, -5.0, 2.0)
    level = 2 * power + np.where((power < -26) | (power > -12), 15, 0)
    assert largesignal.slope(power, level, -26, -12)["slope"] == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("power, level", [
    ([-26, -24], [-80, -76]),                                # too few
    ([-26, -24, -22, -20], [-80, -76, -72, -68]),            # does not reach -12
    ([-26, -22, -24, -12], [-80, -72, -76, -52]),            # out of order
    ([-26, -20, -16, -12], [-80, float("inf"), -60, -52]),   # garbled
])
def test_slope_refuses(power, level):
    with pytest.raises(ValueError):
        largesignal.slope(power, level, -26, -12)


def test_tone_levels_known():
    # 1 V at f1 is 10 dBm in 50 ohm, 0.1 V at 2f1 is -10 dBm and 0.01 V at 3f1 -30 dBm
    time, load = record([(F1, 1.0, 0.3), (2 * F1, 0.1, 1.1), (3 * F1, 0.01, -0.7)])
    lines = largesignal.tone_levels(time, load, {"f1": F1, "2f1": 2 * F1, "3f1": 3 * F1}, "f1", 40e-9, 340e-9)
    assert lines["f1"]["dbm"] == pytest.approx(10, abs=0.01)
    assert lines["2f1"]["dbm"] == pytest.approx(-10, abs=0.01)
    assert lines["2f1"]["dbc"] == pytest.approx(-20, abs=0.01)
    assert lines["3f1"]["dbc"] == pytest.approx(-40, abs=0.01)


def test_tone_levels_refuses():
    time, load = record([(F1, 1.0, 0.0), (2 * F1, 0.1, 0.0)])
    with pytest.raises(ValueError):
        largesignal.tone_levels(time, load, {"2f1": 2 * F1}, "f1", 40e-9, 340e-9)
    # a record that ends before the window
    short_time, short_load = record([(F1, 1.0, 0.0)], duration=200e-9)
    with pytest.raises(ValueError):
        largesignal.tone_levels(short_time, short_load, {"f1": F1}, "f1", 40e-9, 340e-9)
    # a window that holds no whole number of periods of 3f1
    with pytest.raises(ValueError):
        largesignal.tone_levels(time, load, {"f1": F1, "3f1": 3 * F1}, "f1", 40e-9, 340.1e-9)


def test_attenuation():
    assert largesignal.attenuation_db([-10, -25], -30) == pytest.approx(20)
    assert largesignal.attenuation_db([-25, -10], -30) == pytest.approx(20)
    assert largesignal.attenuation_db([-35, -40], -30) == 0
    with pytest.raises(ValueError):
        largesignal.attenuation_db([], -30)
    with pytest.raises(ValueError):
        largesignal.attenuation_db([float("nan")], -30)


def test_shunt_rc_known():
    admittance = 1 / 100 + 2j * math.pi * F1 * 1.2e-12
    port = largesignal.shunt_rc(0.5, 0.5 * admittance, F1)
    assert port["r_ohm"] == pytest.approx(100)
    assert port["c_f"] == pytest.approx(1.2e-12)
    inductive = largesignal.shunt_rc(1, 1 / 100 - 1j / (2 * math.pi * F1 * 10e-9), F1)
    assert inductive["c_f"] < 0


def test_shunt_rc_refuses():
    admittance = 1 / 100 + 2j * math.pi * F1 * 1.2e-12
    with pytest.raises(ValueError):
        largesignal.shunt_rc(1, -admittance, F1)      # current read out of the port
    with pytest.raises(ValueError):
        largesignal.shunt_rc(0, admittance, F1)
    with pytest.raises(ValueError):
        largesignal.shunt_rc(1, complex("nan"), F1)
    with pytest.raises(ValueError):
        largesignal.shunt_rc(1, admittance, 0)
