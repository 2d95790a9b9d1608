import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("datasheet", Path(__file__).parent.parent / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

TIME = np.linspace(0, 4e-6, 401)
# high from 1 us to 3 us
PULSE = np.where((TIME >= 1e-6) & (TIME < 3e-6), 1.8, 0.0)


def test_rising_and_falling_edges():
    rise = datasheet.edge(TIME, PULSE, 0.9, TIME[0])
    fall = datasheet.edge(TIME, PULSE, 0.9, rise, falling=True)
    assert rise == pytest.approx(1e-6, abs=1e-8)
    assert fall == pytest.approx(3e-6, abs=1e-8)


def test_edge_after_a_later_start():
    # the second rise, not the first
    double = np.where(((TIME >= 1e-6) & (TIME < 1.5e-6)) | (TIME >= 2.5e-6), 1.8, 0.0)
    assert datasheet.edge(TIME, double, 0.9, 2e-6) == pytest.approx(2.5e-6, abs=1e-8)


def test_missing_edge_fails():
    with pytest.raises(ValueError):
        datasheet.edge(TIME, np.zeros_like(TIME), 0.9, TIME[0])


def test_carrier_point_must_be_on_the_grid():
    class Network:
        name = "coarse"
        f = np.array([0.8e9, 1.0e9])
    with pytest.raises(ValueError):
        datasheet.at_carrier(Network())
