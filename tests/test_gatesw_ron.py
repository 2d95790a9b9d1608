import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
COLUMNS = ["vbm_low", "nbm_low", "vba_low", "nba_low", "vbc_low", "nbc_low",
           "vbm_high", "nbm_high", "vba_high", "nba_high", "vbc_high", "nbc_high",
           "supply_off", "leak_low", "leak_high"]


def post(folder):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "gatesw_ron.py")], capture_output=True,
                          text=True, env=environment)


def figures(stdout):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in stdout.splitlines()) if value}


def write_sweep(folder, low=(300.0, 200.0, 400.0), high=(300.0, 500.0, 250.0), currents=None,
                leaks=(3e-12, 4e-12)):
    """Resistors from each bias source to its port, the test current drawn from every port."""
    currents = np.linspace(0, 1e-6, 5) if currents is None else np.asarray(currents)
    levels = {"low": (0.85, 0.55, 1.2), "high": (0.85, 0.85, 1.4)}
    resistances = {"low": low, "high": high}
    columns = [currents]
    for level in ("low", "high"):
        for bias, resistance in zip(levels[level], resistances[level]):
            columns += [np.full_like(currents, bias), bias - resistance * currents]
    columns += [np.full_like(currents, 20e-12), leaks[0] + 3 * currents, leaks[1] + 3 * currents]
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    (folder / "gatesw_ron.dat").write_text(" i-sweep " + " ".join(COLUMNS) + "\n" + rows + "\n")


def test_known_resistors(tmp_path):
    write_sweep(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["ron_main_ohm"] == pytest.approx(300, rel=1e-4)
    assert found["ron_aux_ohm"] == pytest.approx(500, rel=1e-4)
    assert found["ron_cas_ohm"] == pytest.approx(400, rel=1e-4)
    assert found["ron_max_ohm"] == pytest.approx(500, rel=1e-4)
    assert found["ipd_pa"] == pytest.approx(20, rel=1e-4)
    assert found["pulldown_leak_pa"] == pytest.approx(4, rel=1e-4)


def test_worst_level_and_path_in_both_orders(tmp_path):
    write_sweep(tmp_path, low=(300.0, 650.0, 250.0), high=(300.0, 200.0, 700.0))
    found = figures(post(tmp_path).stdout)
    assert found["ron_aux_ohm"] == pytest.approx(650, rel=1e-4)
    assert found["ron_cas_ohm"] == pytest.approx(700, rel=1e-4)
    assert found["ron_max_ohm"] == pytest.approx(700, rel=1e-4)
    write_sweep(tmp_path, low=(720.0, 200.0, 700.0), high=(710.0, 650.0, 250.0))
    found = figures(post(tmp_path).stdout)
    assert found["ron_main_ohm"] == pytest.approx(720, rel=1e-4)
    assert found["ron_max_ohm"] == pytest.approx(720, rel=1e-4)


def test_worst_leakage_in_both_orders(tmp_path):
    write_sweep(tmp_path, leaks=(9e-12, 4e-12))
    assert figures(post(tmp_path).stdout)["pulldown_leak_pa"] == pytest.approx(9, rel=1e-4)
    write_sweep(tmp_path, leaks=(4e-12, 9e-12))
    assert figures(post(tmp_path).stdout)["pulldown_leak_pa"] == pytest.approx(9, rel=1e-4)


def test_a_rising_port_is_refused(tmp_path):
    # a swapped test current makes the port rise above its bias source
    write_sweep(tmp_path, low=(300.0, -200.0, 400.0))
    assert post(tmp_path).returncode != 0


def test_a_sweep_not_from_zero_is_refused(tmp_path):
    write_sweep(tmp_path, currents=np.linspace(0.5e-6, 1e-6, 5))
    assert post(tmp_path).returncode != 0
    write_sweep(tmp_path, currents=np.linspace(0, 0.1e-6, 5))
    assert post(tmp_path).returncode != 0


def test_missing_or_garbled_input_fails(tmp_path):
    assert post(tmp_path).returncode != 0
    write_sweep(tmp_path)
    path = tmp_path / "gatesw_ron.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("e-01", "x-01", 1)] + lines[4:]) + "\n")
    assert post(tmp_path).returncode != 0
    write_sweep(tmp_path)
    path.write_text(path.read_text().replace("nbc_high", "nbc_other"))
    assert post(tmp_path).returncode != 0
    path.write_text(" i-sweep vbm_low nbm_low\n0 0.85 0.85\n")
    assert post(tmp_path).returncode != 0
