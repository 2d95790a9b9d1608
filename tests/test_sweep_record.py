import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent.parent / "scripts" / "sweep_record.py"
SWEEP = "power_dbm,code,a1,a2,a3,model_imd3_dbc,fit_imd3_dbc,model_gain_db\n"
POINTS = "power_dbm,code,imd3_dbc,gain_db,compression_db,vds_margin_v\n"


def write(folder, bench, corner, name, text):
    path = folder / f"{bench}.{corner}" / "spec" / bench / corner / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def record(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def runs(folder, points_status=0):
    (folder / "status.txt").write_text(f"sweep tt: exit 0\nsweep_points tt: exit {points_status}\n")
    # code 3 has the least |a3|, code 5 the worst IMD3
    write(folder, "sweep", "tt", "sweep.csv", SWEEP + "-20,3,0.08,0.1,0.001,-80,-80,13\n"
          "-20,5,0.08,0.1,-0.5,-50,-50,13\n")
    write(folder, "sweep_points", "tt", "points.csv", POINTS + "-20,3,-65,13,0.01,0.7\n-20,5,-51,13,0.02,0.7\n")


def test_known_record(tmp_path):
    runs(tmp_path)
    result = record(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "least |a3| at code 3 (-80.0 dBc), worst code 5 (-50.0 dBc)" in result.stdout
    # model 15 dB better than the transistors at code 3 is marked, 1 dB at code 5 is not
    lines = [line for line in result.stdout.splitlines() if "transistors" in line and "dBm" in line]
    assert lines[0].endswith("*") and "-15.0 dB" in lines[0]
    assert not lines[1].endswith("*") and "+1.0 dB" in lines[1]


def test_failed_run_is_recorded_and_fails(tmp_path):
    runs(tmp_path, points_status=1)
    result = record(tmp_path)
    assert result.returncode != 0
    assert "run sweep_points.tt: exit 1" in result.stdout


def test_garbled_table_fails(tmp_path):
    runs(tmp_path)
    write(tmp_path, "sweep", "ss_cold", "sweep.csv", SWEEP + "-20,3,x,0,0,0,0,0\n")
    (tmp_path / "status.txt").write_text("sweep tt: exit 0\nsweep ss_cold: exit 0\n")
    assert record(tmp_path).returncode != 0


def test_missing_status_fails(tmp_path):
    assert record(tmp_path).returncode != 0
