import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("ladder_steps", ROOT / "benches" / "ladder_steps.py")
ladder_steps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ladder_steps)


def ladder(steps, offset=3400.0):
    values = [offset]
    for step in steps:
        values.append(values[-1] + step)
    return values


def test_one_long_step_of_a_known_ladder():
    figures = ladder_steps.steps(ladder_steps.read_ladder(CASES / "ladder_one_long_step.txt"))
    mean = 3110.0 / 31
    assert figures["step_mean_ohm"] == pytest.approx(mean, rel=1e-9)
    assert figures["step_error_pct"] == pytest.approx((110.0 / mean - 1) * 100, rel=1e-6)
    assert figures["worst_step"] == 10
    assert figures["offset_ohm"] == pytest.approx(3400.0)
    assert figures["span_ohm"] == pytest.approx(3110.0)
    assert figures["step_mv"] == pytest.approx(mean * 50e-6 * 1e3, rel=1e-9)


@pytest.mark.parametrize("first, second", [(4, 25), (25, 4)])
def test_the_worst_step_is_picked_in_either_order(first, second):
    steps = [100.0] * 31
    steps[first], steps[second] = 104.0, 90.0
    figures = ladder_steps.steps(ladder(steps))
    mean = 3094.0 / 31
    assert figures["worst_step"] == second
    assert figures["step_error_pct"] == pytest.approx((1 - 90.0 / mean) * 100, rel=1e-6)


def test_a_falling_step_is_more_than_100_pct_off():
    figures = ladder_steps.steps(ladder_steps.read_ladder(CASES / "ladder_falling_step.txt"))
    assert figures["worst_step"] == 20
    assert figures["step_error_pct"] > 100


def test_a_flat_step_is_100_pct_off():
    steps = [100.0] * 31
    steps[7] = 0.0
    assert ladder_steps.steps(ladder(steps))["step_error_pct"] == pytest.approx(100.0, rel=1e-3)


def test_a_falling_ladder_is_refused():
    with pytest.raises(ValueError):
        ladder_steps.steps(ladder([-100.0] * 31))


def test_a_missing_code_is_refused():
    with pytest.raises(ValueError, match="17"):
        ladder_steps.read_ladder(CASES / "ladder_missing_code.txt")


def test_a_garbled_line_is_refused(tmp_path):
    text = (CASES / "ladder_one_long_step.txt").read_text().replace("op14.resistance = ", "op14.resistance ~ ")
    (tmp_path / "ladder_steps.txt").write_text(text)
    with pytest.raises(ValueError):
        ladder_steps.read_ladder(tmp_path / "ladder_steps.txt")


def test_a_nan_is_refused():
    values = ladder([100.0] * 31)
    values[9] = float("nan")
    with pytest.raises(ValueError):
        ladder_steps.steps(values)


def test_the_script_fails_without_its_file(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ladder_steps.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode != 0
    assert "step_error_pct" not in run.stdout


def test_the_script_prints_the_figures(tmp_path):
    (tmp_path / "ladder_steps.txt").write_text((CASES / "ladder_one_long_step.txt").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ladder_steps.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["step_error_pct"]) == pytest.approx(9.646, abs=1e-3)
    assert float(figures["offset_ohm"]) == pytest.approx(3400.0)
