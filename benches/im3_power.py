import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import largesignal  # noqa: E402
from wralin.macrobench import F1, F2, RECORD, SETTLE, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

POWERS = (-26, -24, -22, -20, -18, -16, -14, -12)   # dBm available a tone
LINES = {"f1": F1, "f2": F2, "2f1": 2 * F1, "f1+f2": F1 + F2, "2f2": 2 * F2, "3f1": 3 * F1}


def main(code):
    folder, _, bench = open_bench("im3_power.sp", f"Wralin two-tone power sweep at code {code}")

    powers, imd3 = [], []
    with open(folder / "im3_power.csv", "w") as table:
        table.write("power_dbm,code,imd3_dbc,gain_db,supply_ma,vds_margin_v,"
                    + ",".join(f"{name}_dbm" for name in LINES) + "\n")
        for power in POWERS:
            result = bench.two_tone(source_amplitude(power), f"{power} dBm", code)
            lines = largesignal.tone_levels(result["time"], result["load"], LINES, "f1", SETTLE, SETTLE + RECORD)
            supply = result["power_mw"] / bench.vdd
            table.write(f"{power},{code},{result['imd3_dbc']:.3f},{result['gain_db']:.4f},{supply:.4f},"
                        f"{result['vds_margin']:.4f}," + ",".join(f"{lines[name]['dbm']:.3f}" for name in LINES) + "\n")
            table.flush()
            powers.append(power)
            imd3.append(result["imd3_dbc"])
            print(f"{power} dBm a tone, code {code}: IMD3 {result['imd3_dbc']:.2f} dBc, gain {result['gain_db']:.3f} dB, "
                  f"{supply:.3f} mA", file=sys.stderr)

    fit = largesignal.slope(powers, imd3, POWERS[0], POWERS[-1])
    print(f"code = {code}")
    print(f"imd3_slope = {fit['slope']:.4g}")
    print(f"imd3_fit_residual_db = {fit['worst_residual_db']:.4g}")
    print(f"imd3_low_dbc = {imd3[0]:.4g}")
    print(f"imd3_high_dbc = {imd3[-1]:.4g}")


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser()
        parser.add_argument("--code", type=int, required=True, help="trim code, 0 to 31")
        arguments = parser.parse_args()
        if not 0 <= arguments.code <= 31:
            raise ValueError(f"code {arguments.code} outside 0 to 31")
        main(arguments.code)
    except (NgspiceError, ValueError) as error:
        sys.exit(f"im3_power: {error}")
