import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trimdrift = load("scripts/trimdrift.py", "trimdrift")
held_code = load("benches/held_code.py", "held_code")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="printed no retrim_code .exit 1."):
        trimdrift.require({"imd3_retrim_dbc": -74.0, "exit": 1}, ("retrim_code", "imd3_retrim_dbc"), "retrim at tt")


def test_every_process_trims_at_27_c_before_its_ends():
    for process, (room, cold, hot) in trimdrift.CORNERS.items():
        assert room.startswith(process) and cold.startswith(process) and hot.startswith(process)
        assert cold.endswith("cold") and hot.endswith("hot")


@pytest.mark.parametrize("text, code", [("0", 0), ("13", 13), ("31", 31)])
def test_held_code_reads_the_code(monkeypatch, text, code):
    monkeypatch.setenv("TRIM_CODE", text)
    assert held_code.held_code() == code


@pytest.mark.parametrize("text", ["", "32", "-1", "13.5", "x"])
def test_held_code_refuses_anything_else(monkeypatch, text):
    monkeypatch.setenv("TRIM_CODE", text)
    with pytest.raises(ValueError, match="TRIM_CODE"):
        held_code.held_code()


def test_held_code_refuses_no_code(monkeypatch):
    monkeypatch.delenv("TRIM_CODE", raising=False)
    with pytest.raises(ValueError):
        held_code.held_code()
