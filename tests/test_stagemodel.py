import math

import numpy as np
import pytest

from wralin.stagemodel import shunt, source_amplitude, stage, two_port_y


def pi_network(ya, yb, yc):
    # Shunt ya at port 1, shunt yb at port 2, series yc between them
    return np.array([[ya + yc, -yc], [-yc, yb + yc]])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["input-first", "output-first"])
def test_two_port_y_of_a_pi_network(order):
    y = pi_network(0.01 + 0.002j, 0.02 - 0.001j, 0.005 + 0.0005j)
    excitations = [np.array([1.0, 0.3 + 0.1j]), np.array([-0.2j, 0.7])]
    voltages = [excitations[index] for index in order]
    currents = [y @ voltage for voltage in voltages]
    assert np.allclose(two_port_y(voltages, currents), y, rtol=1e-12)


def test_two_port_y_keeps_the_forward_term_apart():
    # a transconductance from port 1 to port 2 and none back
    y = np.array([[0.01, 0.0], [0.08, 0.002]])
    voltages = [np.array([1.0, -0.5]), np.array([0.0, 1.0])]
    result = two_port_y(voltages, [y @ voltage for voltage in voltages])
    assert result[1, 0] == pytest.approx(0.08)
    assert result[0, 1] == pytest.approx(0.0, abs=1e-15)


def test_two_port_y_refuses_dependent_excitations():
    voltages = [np.array([1.0, 0.5]), np.array([2.0, 1.0])]
    with pytest.raises(ValueError, match="independent"):
        two_port_y(voltages, voltages)


@pytest.mark.parametrize("bad", [[[1.0, 2.0]], [[1.0, np.nan], [0.0, 1.0]]], ids=["one-run", "nan"])
def test_two_port_y_refuses_garbled_runs(bad):
    with pytest.raises(ValueError):
        two_port_y(bad, bad)


def element(lines, prefix):
    line = next(line for line in lines if line.startswith(prefix))
    return float(line.split()[-1])


def test_shunt_capacitive():
    frequency = 900e6
    omega = 2 * math.pi * frequency
    lines = shunt("in", "node", 1 / 100 + 1j * omega * 2e-12, frequency)
    assert element(lines, "rin") == pytest.approx(100)
    assert element(lines, "cin") == pytest.approx(2e-12)
    assert not any(line.startswith("lin") for line in lines)


def test_shunt_inductive():
    frequency = 900e6
    omega = 2 * math.pi * frequency
    lines = shunt("out", "node", 1 / 250 - 1j / (omega * 5e-9), frequency)
    assert element(lines, "rout") == pytest.approx(250)
    assert element(lines, "lout") == pytest.approx(5e-9)


@pytest.mark.parametrize("admittance", [-0.01 + 0.001j, 0.0, complex(math.nan, 0)], ids=["active", "open", "nan"])
def test_shunt_refuses(admittance):
    with pytest.raises(ValueError):
        shunt("in", "node", admittance, 900e6)


def test_source_amplitude():
    # -20 dBm available from 50 ohm is 10 uW, 63.25 mV peak open circuit
    assert source_amplitude(-20) == pytest.approx(math.sqrt(8 * 50 * 10e-6))
    assert source_amplitude(-14) / source_amplitude(-20) == pytest.approx(10 ** (6 / 20))


def test_stage_lines_carry_the_coefficients_in_order():
    y = np.array([[0.01 + 0.001j, 0.0], [0.08, 0.002 + 0.0001j]])
    lines = stage(3, (0.08, -0.5, 2.0), y, 0.1, (900e6, 910e6), 900e6)
    model = next(line for line in lines if line.startswith(".model"))
    assert "a1=0.08 " in model and "a2=-0.5 " in model and model.endswith("a3=2")
    assert any(line.startswith("nstage3 rfin3 rfout3 0 stage3") for line in lines)


def test_stage_refuses_a_wrong_matrix():
    with pytest.raises(ValueError):
        stage(0, (0.08, 0, 0), np.eye(3), 0.1, (900e6, 910e6), 900e6)
