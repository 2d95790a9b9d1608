import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_parallel_fingers_become_one_device():
    merged, fingers, devices = merge_fingers.merge(CASE.read_text())
    lines = device_lines(merged)
    assert (fingers, devices) == (6, 3)
    assert lines["X0"][1:5] == ["d", "g1", "s", "b"]
    values = params(lines["X0"])
    assert float(values["nf"]) == 4
    assert float(values["w"]) == pytest.approx(4.8)
    assert float(values["l"]) == pytest.approx(0.15)


def test_flipped_fingers_swap_their_junctions():
    values = params(device_lines(merge_fingers.merge(CASE.read_text())[0])["X0"])
    assert float(values["ad"]) == pytest.approx(0.198 * 4)
    assert float(values["as"]) == pytest.approx(0.372 + 0.198 * 3)
    assert float(values["pd"]) == pytest.approx(1.53 * 4)
    assert float(values["ps"]) == pytest.approx(3.02 + 1.53 * 3)


def test_other_gate_and_dummy_stay_apart():
    lines = device_lines(merge_fingers.merge(CASE.read_text())[0])
    assert float(params(lines["X4"])["nf"]) == 1
    assert lines["X5"][1:5] == ["b", "b", "b", "b"]


def test_passives_and_parasitics_are_kept():
    merged = merge_fingers.merge(CASE.read_text())[0]
    for name in ("X6", "X7", "Cw0", "Cw1", ".subckt pair", ".ends pair"):
        assert name in merged


def test_source_goes_to_the_body_net():
    netlist = "X0 b g x b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=2 ps=2 w=1 l=0.15\n"
    fields = device_lines(merge_fingers.merge(netlist)[0])["X0"]
    assert fields[1:5] == ["x", "g", "b", "b"]
    assert float(params(fields)["ad"]) == 2


def test_a_finger_without_junctions_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_command_fails_without_fingers(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
