import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent.parent / "scripts" / "interface_record.py"


def write_log(folder, bench, corner, text):
    path = folder / f"{bench}.{corner}" / "spec" / bench / corner / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def record(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def runs(folder, ibias_status=0):
    (folder / "commit.txt").write_text("0f4f450-dirty\n")
    (folder / "status.txt").write_text(f"modes tt: exit 0\nibias ss_cold: exit {ibias_status}\n")
    write_log(folder, "modes", "tt", "ipd_clk_code0_ua = 1.428\ncode 0: BIAS_EN 4.0418 us\niq_code0_ma = 15.38\n")
    write_log(folder, "ibias", "ss_cold", "pin_v = 1.09\n")


def test_known_record(tmp_path):
    runs(tmp_path)
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].endswith(" at 0f4f450-dirty")
    assert "run modes.tt: exit 0" in lines
    modes = lines.index("modes.tt")
    assert lines[modes + 1:modes + 3] == ["  ipd_clk_code0_ua = 1.428", "  iq_code0_ma = 15.38"]
    assert lines[lines.index("ibias.ss_cold") + 1] == "  pin_v = 1.09"


def test_failed_run_is_recorded_and_fails(tmp_path):
    runs(tmp_path, ibias_status=1)
    result = record(tmp_path)
    assert result.returncode != 0
    assert "run ibias.ss_cold: exit 1" in result.stdout
    assert "ibias.ss_cold" not in result.stdout.splitlines()


def test_garbled_figure_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "modes.tt" / "spec" / "modes" / "tt" / "post.log").write_text("iq_code0_ma = 15.3.8\n")
    assert record(tmp_path).returncode != 0


def test_missing_log_or_status_fails(tmp_path):
    runs(tmp_path)
    (tmp_path / "ibias.ss_cold" / "spec" / "ibias" / "ss_cold" / "post.log").unlink()
    assert record(tmp_path).returncode != 0
    runs_folder = tmp_path / "again"
    runs_folder.mkdir()
    runs(runs_folder)
    (runs_folder / "status.txt").write_text("modes tt exit 0\n")
    assert record(runs_folder).returncode != 0
    (runs_folder / "status.txt").write_text("modes tt: exit 0\n")
    (runs_folder / "commit.txt").unlink()
    assert record(runs_folder).returncode != 0
