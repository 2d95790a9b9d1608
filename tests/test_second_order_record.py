import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "second_order_record"
spec = importlib.util.spec_from_file_location("second_order_record", ROOT / "scripts" / "second_order_record.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


def test_the_baseline_gives_the_start_code():
    assert record.best(CASE, "bare") == 13
    with pytest.raises(ValueError):
        record.best(CASE, "package")


def test_the_record_moves_each_case_against_its_baseline_and_fails_on_a_failed_run(capsys):
    with pytest.raises(ValueError, match="x_2f package"):
        record.main(CASE)
    lines = capsys.readouterr().out.split("\n")
    row = next(line for line in lines if line.startswith("bare") and "x_2f" in line)
    assert row.split()[2:8] == ["17", "16", "+3", "-80.10", "-78.00", "13.100"]
    assert any("harmonic filter: 1 - H at most -23.2 dB" in line for line in lines)


def test_a_garbled_run_fails(tmp_path):
    folder = tmp_path / "record"
    shutil.copytree(CASE, folder)
    (folder / "status.txt").write_text("filters tt: exit 0\nbaseline bare: exit 0\nx_2f bare: exit 0\n")
    codes = folder / "x_2f.bare" / "spec" / "second_order" / "tt" / "codes.csv"
    codes.write_text(codes.read_text().replace("16,", "18,"))
    with pytest.raises(ValueError, match="optimum"):
        record.main(folder)
    (folder / "status.txt").write_text("baseline bare: done\n")
    with pytest.raises(ValueError):
        record.main(folder)
