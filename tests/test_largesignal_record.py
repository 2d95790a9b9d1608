import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent.parent / "scripts" / "largesignal_record.py"
POWER = "power_dbm,gain_db,output_dbm,supply_ma,h2_dbm,h2_dbc,h3_dbm,h3_dbc\n"
LINES = ("f1", "f2", "2f1", "f1+f2", "2f2", "3f1")
IM3 = "power_dbm,code,imd3_dbc,gain_db,supply_ma,vds_margin_v," + ",".join(f"{name}_dbm" for name in LINES) + "\n"
PRINTED = ("code = 17\nrfin_r_ohm = 103\nrfin_c_pf = 1.2\nrfout_r_ohm = 370\nrfout_c_pf = 2.2\n"
           "p1db_gain_drop_db = 1.01\np1db_supply_ma = 20.5\n")


def write(folder, bench, corner, name, text):
    path = folder / f"{bench}.{corner}" / "spec" / bench / corner / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def runs(folder, im3_status=0):
    (folder / "status.txt").write_text(f"power tt: exit 0\nim3_power_17 tt: exit {im3_status}\n")
    for bench in ("power", "im3_power_17"):
        write(folder, bench, "tt", "cells.spice", "* wralin_core, extracted by the project\n")

    # 13 dB flat, then 0.5 dB a dB down above -5 dBm: 1 dB compression at -3 dBm in, 9 dBm out
    write(folder, "power", "tt", "power.csv", POWER + "".join(
        f"{power},{gain},{power + gain},13,-40,-50,-60,-70\n"
        for power, gain in ((-30, 13), (-20, 13), (-6, 13), (-4, 12.5), (-2, 11.5))))
    write(folder, "power", "tt", "command.log", PRINTED)
    write(folder, "power", "tt", "harmonics.csv", "drive,input_dbm,line,frequency_hz,dbm,dbc\n"
          "single,-3.00,f1,900000000,9,0\nsingle,-3.00,2f1,1800000000,-12,-21\n"
          "single,-3.00,3f1,2700000000,-25,-34\n"
          "pair,-9.00,f1,900000000,3,0\npair,-9.00,2f1,1800000000,-20,-23\n"
          "pair,-9.00,f1+f2,1810000000,-14,-17\npair,-9.00,3f1,2700000000,-35,-38\n")

    # IMD3 at 2 dB a dB through -70 dBc at -20 dBm, harmonics f1+f2 at -33 dBm
    write(folder, "im3_power_17", "tt", "im3_power.csv", IM3 + "".join(
        f"{power},17,{-70 + 2 * (power + 20)},13,13,0.7,{power + 13},{power + 13},-40,-33,-41,-80\n"
        for power in range(-26, -11, 2)))


def record(folder, plots):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(plots)], capture_output=True, text=True)


def test_known_record(tmp_path):
    runs(tmp_path)
    result = record(tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "1 dB compression at -3.00 dBm in, 9.00 dBm out" in result.stdout
    assert "slope 2.00 dB a dB" in result.stdout
    # the worst 1.8 GHz line is 2f1 at -12 dBm near compression and 3f1 reaches -25 dBm, against -30 dBm
    assert "filter attenuation at 1.8 GHz for every line under -30 dBm: 18.0 dB" in result.stdout
    assert "filter attenuation at 2.7 GHz for every line under -30 dBm: 5.0 dB" in result.stdout
    assert "extracted core" in result.stdout
    assert (tmp_path / "largesignal_power_tt.png").stat().st_size > 0
    assert (tmp_path / "largesignal_imd3_tt.png").stat().st_size > 0


def test_failed_run_is_recorded_and_fails(tmp_path):
    runs(tmp_path, im3_status=1)
    result = record(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "run im3_power_17.tt: exit 1" in result.stdout


def test_garbled_table_fails(tmp_path):
    runs(tmp_path)
    write(tmp_path, "power", "tt", "power.csv", POWER + "-30,13,x,13,-40,-50,-60,-70\n")
    assert record(tmp_path, tmp_path).returncode != 0


def test_uncompressed_sweep_fails(tmp_path):
    runs(tmp_path)
    write(tmp_path, "power", "tt", "power.csv", POWER + "-30,13,-17,13,-40,-50,-60,-70\n"
          "-20,13,-7,13,-40,-50,-60,-70\n-10,13,3,13,-40,-50,-60,-70\n")
    assert record(tmp_path, tmp_path).returncode != 0


def test_missing_status_fails(tmp_path):
    assert record(tmp_path, tmp_path).returncode != 0
