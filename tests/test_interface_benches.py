import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent


def post(script, folder, vdd=1.8):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True, text=True,
                          env=environment)


def figures(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines()) if value}


def write_ibias(folder, resistance=7.4e3, capacitance=0.06e-12):
    # pin at 1.05 V and 7.4 kohm, stage current 260 x IBIAS, dVGS as IBIAS to the power 0.95
    currents = np.arange(40e-6, 60.1e-6, 2.5e-6)
    pin = 1.05 + resistance * (currents - 50e-6)
    stage = 260 * currents
    dvgs = 0.29 * (currents / 50e-6) ** 0.95
    supply = stage + 4 * currents
    rows = "\n".join(f"{i:.10e} {v:.10e} {s:.10e} {d:.10e} {a:.10e}"
                     for i, v, s, d, a in zip(currents, pin, stage, dvgs, supply))
    (folder / "ibias_sweep.dat").write_text(" i-sweep ibias stage dvgs supply\n" + rows + "\n")
    frequencies = 10 ** np.arange(5, 9.01, 0.1)
    impedance = 1 / (1 / resistance + 2j * math.pi * frequencies * capacitance)
    rows = "\n".join(f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequencies, impedance))
    (folder / "ibias_ac.dat").write_text(" frequency ibias ibias\n" + rows + "\n")


def test_ibias_known_pin(tmp_path):
    write_ibias(tmp_path)
    result = post("ibias.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pin_v"] == pytest.approx(1.05, abs=1e-4)
    assert found["bias_ma"] == pytest.approx(0.2, rel=1e-3)
    assert found["iq_ma"] == pytest.approx(13.0, rel=1e-3)
    assert found["pin_slope_kohm"] == pytest.approx(7.4, rel=1e-3)
    assert found["iq_ratio_40"] == pytest.approx(0.8, rel=1e-3)
    assert found["iq_slope"] == pytest.approx(1.0, rel=1e-3)
    assert found["dvgs_ratio_60"] == pytest.approx(1.2 ** 0.95, rel=1e-3)
    assert found["dvgs_slope"] == pytest.approx(0.95, rel=1e-3)
    assert found["pin_pf_10mhz"] == pytest.approx(0.06, rel=1e-3)
    assert found["pin_kohm_1mhz"] == pytest.approx(7.4, rel=1e-3)


def test_ibias_missing_or_garbled_input_fails(tmp_path):
    write_ibias(tmp_path)
    (tmp_path / "ibias_ac.dat").unlink()
    assert post("ibias.py", tmp_path).returncode != 0
    write_ibias(tmp_path)
    text = (tmp_path / "ibias_sweep.dat").read_text().replace("4.5000000000e-05", "4.5e-05x")
    (tmp_path / "ibias_sweep.dat").write_text(text)
    assert post("ibias.py", tmp_path).returncode != 0


def test_ibias_short_sweep_fails(tmp_path):
    write_ibias(tmp_path)
    lines = (tmp_path / "ibias_sweep.dat").read_text().splitlines()
    (tmp_path / "ibias_sweep.dat").write_text("\n".join(lines[:-2]) + "\n")
    result = post("ibias.py", tmp_path)
    assert result.returncode != 0
    assert "covers" in result.stderr


@pytest.mark.parametrize("script", ["modes.py", "trim_step.py", "pin_rules.py", "pin_charge.py"])
def test_missing_data_fails(tmp_path, script):
    result = post(script, tmp_path)
    assert result.returncode != 0
    assert "No such file" in result.stderr


def ramp(t, at, low, high):
    return low + (high - low) * np.clip((t - at) / 0.2e-9, 0, 1)


def test_pin_charge_known_capacitors(tmp_path):
    t = np.arange(0, 170e-9, 5e-12)
    # (pin, source, capacitance, rise, fall); RST_N falls first
    pins = (("clk", "vsclk", 14e-15, 10e-9, 30e-9), ("en", "vsen", 3.6e-15, 50e-9, 70e-9),
            ("rst_n", "vsrst", 3.5e-15, 110e-9, 90e-9), ("lin_en", "vslin", 2.8e-15, 130e-9, 150e-9))
    columns = {}
    for pin, source, capacitance, rise, fall in pins:
        if rise < fall:
            voltage = ramp(t, rise, 0, 1.8) - ramp(t, fall, 0, 1.8)
        else:
            voltage = 1.8 - ramp(t, fall, 0, 1.8) + ramp(t, rise, 0, 1.8)
        columns[pin] = voltage
        columns[f"{source}#branch"] = capacitance * np.gradient(voltage, t)
    names = list(columns)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(t, *columns.values()))
    (tmp_path / "charge.dat").write_text(" time " + " ".join(names) + "\n" + rows + "\n")
    result = post("pin_charge.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for pin, _, capacitance, _, _ in pins:
        for direction in ("rise", "fall"):
            assert found[f"cap_{pin}_{direction}_ff"] == pytest.approx(capacitance * 1e15, rel=1e-2)
