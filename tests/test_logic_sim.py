import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_sim", ROOT / "benches" / "logic_sim.py")
logic_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_sim)

# vvp output of a sequencer whose READY flop has no reset
CASE = (ROOT / "tests" / "cases" / "logic_sim_vvp.txt").read_text()


def without(text, line):
    lines = text.splitlines()
    assert line in lines
    return "\n".join(entry for entry in lines if entry != line)


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# KNOWN ANSWER

def test_figures_of_a_failing_run():
    assert logic_sim.parse(CASE) == {
        "seed": 20261223,
        "checks": 20404,
        "failures": 7834,
        "unknown_bits": 56,
    }


def test_mismatch_reports_are_not_figures():
    # a report names an output and its value, never a figure
    text = "MISMATCH at 1.000 ns (cycle, 0 edges): failures is 1, reference 0\n" + CASE
    assert logic_sim.parse(text)["failures"] == 7834


# MISSING OR GARBLED OUTPUT

def test_run_without_its_end_fails():
    with pytest.raises(ValueError, match="did not reach its end"):
        logic_sim.parse(without(CASE, "logic_sim finished"))


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no unknown_bits"):
        logic_sim.parse(without(CASE, "unknown_bits = 56"))


@pytest.mark.parametrize("line", ["failures = x", "failures = -3", "failures =", "failures = 7834.0"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError, match="garbled"):
        logic_sim.parse(replaced(CASE, "failures = 7834", line))


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic_sim.parse(replaced(CASE, "failures = 7834", "failures = 7834\nfailures = 0"))


def test_run_without_checks_fails():
    with pytest.raises(ValueError, match="no checks"):
        logic_sim.parse(replaced(CASE, "checks = 20404", "checks = 0"))


def test_more_failures_than_checks_fails():
    with pytest.raises(ValueError, match="more failures"):
        logic_sim.parse(replaced(CASE, "checks = 20404", "checks = 7833"))


# TOOL FAILURE

def test_failing_tool_stops_the_bench(tmp_path):
    command = [sys.executable, "-c", "import sys; print('error: no top'); sys.exit(2)"]
    with pytest.raises(RuntimeError, match="exited with 2"):
        logic_sim.run(command, tmp_path, "tool.log")
    assert "error: no top" in (tmp_path / "tool.log").read_text()
