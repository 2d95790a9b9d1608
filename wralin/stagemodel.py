import math

import numpy as np

OSDI_MODULE = "wralin_stage"


def source_amplitude(power_dbm, resistance=50.0):
    """Open-circuit peak of a source whose available power is power_dbm."""
    if not resistance > 0:
        raise ValueError(f"resistance {resistance} is not positive")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def two_port_y(voltages, currents):
    """Y matrix of a two-port from two excitations, each a pair of port voltages and the currents into the ports."""
    voltages = np.asarray(voltages, dtype=complex).T
    currents = np.asarray(currents, dtype=complex).T
    if voltages.shape != (2, 2) or currents.shape != (2, 2):
        raise ValueError("two excitations of two ports are needed")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise ValueError("non-finite port voltage or current")
    if abs(np.linalg.det(voltages)) < 1e-12 * np.max(np.abs(voltages)) ** 2:
        raise ValueError("the two excitations are not independent")
    return currents @ np.linalg.inv(voltages)


def shunt(name, node, admittance, frequency):
    """SPICE lines of a shunt R with a C or an L that has the given admittance at one frequency."""
    admittance = complex(admittance)
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError(f"{name}: non-finite admittance")
    if not admittance.real > 0:
        raise ValueError(f"{name}: conductance {admittance.real:g} S is not positive, the network would be active")
    if not frequency > 0:
        raise ValueError(f"{name}: frequency {frequency} is not positive")
    omega = 2 * math.pi * frequency
    lines = [f"r{name} {node} 0 {1 / admittance.real:.8g}"]
    if admittance.imag > 0:
        lines.append(f"c{name} {node} 0 {admittance.imag / omega:.8g}")
    elif admittance.imag < 0:
        lines.append(f"l{name} {node} 0 {-1 / (admittance.imag * omega):.8g}")
    return lines


def stage(index, coefficients, y, amplitude, frequencies, frequency):
    """One model copy: two tones behind 50 ohm, the board, the macro's input and output admittances and the cubic."""
    a1, a2, a3 = coefficients
    y = np.asarray(y)
    if y.shape != (2, 2):
        raise ValueError("the macro's admittance must be a 2 by 2 matrix")
    f1, f2 = frequencies
    rfin, rfout = f"rfin{index}", f"rfout{index}"
    return [
        f"* STAGE {index}",
        f"vtone{index}a tone{index}a 0 dc 0 sin(0 {amplitude:.8g} {f1:g})",
        f"vtone{index}b tone{index}b tone{index}a dc 0 sin(0 {amplitude:.8g} {f2:g})",
        f"rsource{index} tone{index}b source{index} 50",
        f"xboard{index} source{index} {rfin} {rfout} load{index} vdd wralin_board",
        f"rload{index} load{index} 0 50",
        *shunt(f"in{index}", rfin, y[0, 0], frequency),
        *shunt(f"out{index}", rfout, y[1, 1], frequency),
        f"nstage{index} {rfin} {rfout} 0 stage{index}",
        f".model stage{index} {OSDI_MODULE} a1={a1:.10g} a2={a2:.10g} a3={a3:.10g}",
    ]


def deck(title, options, board, stages, vdd):
    return "\n".join([title, f".options {options}", board, f"vdd vdd 0 {vdd:g}",
                      *[line for lines in stages for line in lines], ".end"]) + "\n"
