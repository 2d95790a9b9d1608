import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.macrobench import open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

CODES = (0, 16, 31)
POWERS = (-26, -20, -14, -8)   # dBm a tone


def main():
    folder, _, bench = open_bench("sweep_points.sp", "Wralin two-tone points beside the model sweep")

    with open(folder / "points.csv", "w") as table:
        table.write("power_dbm,code,imd3_dbc,gain_db,compression_db,vds_margin_v\n")
        for code in CODES:
            bench.pins(code)
            small_signal = bench.networks()["gain_db"]
            for power in POWERS:
                result = bench.two_tone(source_amplitude(power), f"code{code}", code)
                compression = small_signal - result["gain_db"]
                table.write(f"{power},{code},{result['imd3_dbc']:.3f},{result['gain_db']:.3f},"
                            f"{compression:.3f},{result['vds_margin']:.4f}\n")
                print(f"{power} dBm, code {code}: IMD3 {result['imd3_dbc']:.2f} dBc, {compression:.2f} dB "
                      f"compressed, cascode margin {result['vds_margin']:.3f} V", file=sys.stderr)
    print(f"points = {len(CODES) * len(POWERS)}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"sweep_points: {error}")
