import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import largesignal, nonlinear  # noqa: E402
from wralin.macrobench import F1, F2, RECORD, SETTLE, SOURCE_AMPLITUDE, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

POWERS = (-30, -20, -14, -10, -6, -4, -2, 0, 2, 4, 6, 8)   # dBm available, one tone
STOP_DB = 2   # the sweep ends at the first point this far compressed
SINGLE = {"f1": F1, "2f1": 2 * F1, "3f1": 3 * F1}
PAIR = {"f1": F1, "f2": F2, "2f1": 2 * F1, "f1+f2": F1 + F2, "2f2": 2 * F2, "3f1": 3 * F1}
HEADER = "power_dbm,gain_db,output_dbm,supply_ma,h2_dbm,h2_dbc,h3_dbm,h3_dbc\n"


def row(power, result):
    lines = largesignal.tone_levels(result["time"], result["load"], SINGLE, "f1", SETTLE, SETTLE + RECORD)
    return (f"{power:.2f},{result['gain_db']:.4f},{result['output_dbm']:.4f},{result['supply_ma']:.4f},"
            f"{lines['2f1']['dbm']:.3f},{lines['2f1']['dbc']:.3f},{lines['3f1']['dbm']:.3f},{lines['3f1']['dbc']:.3f}\n")


def main():
    folder, _, bench = open_bench("power.sp", "Wralin single-tone power sweep")

    # TRIM CODE AS THE TWO-TONE BENCH PICKS IT
    rows = bench.search(SOURCE_AMPLITUDE)
    code = nonlinear.best_code({code: row["total"][2] for code, row in rows.items()})
    print(f"code = {code}")

    # PORTS AT 900 MHZ
    bench.pins(code)
    ports = bench.ports()
    for name, (voltage, current) in ports.items():
        port = largesignal.shunt_rc(voltage, current, F1)
        print(f"{name}_r_ohm = {port['r_ohm']:.4g}")
        print(f"{name}_c_pf = {1e12 * port['c_f']:.4g}")

    # SINGLE-TONE SWEEP
    powers, outputs, supplies = [], [], []
    with open(folder / "power.csv", "w") as table:
        table.write(HEADER)
        for power in POWERS:
            result = bench.single_tone(source_amplitude(power), code)
            table.write(row(power, result))
            table.flush()
            powers.append(power)
            outputs.append(result["output_dbm"])
            supplies.append(result["supply_ma"])
            print(f"{power} dBm: gain {result['gain_db']:.3f} dB, {result['output_dbm']:.3f} dBm out, "
                  f"{result['supply_ma']:.3f} mA", file=sys.stderr)
            if (outputs[0] - powers[0]) - result["gain_db"] >= STOP_DB:
                break

    point = largesignal.compression_point(powers, outputs)
    print(f"gain_db = {point['gain_db']:.4g}")
    print(f"p1db_input_dbm = {point['input_dbm']:.4g}")
    print(f"p1db_output_dbm = {point['output_dbm']:.4g}")
    print(f"supply_ma = {supplies[0]:.4g}")

    # AT THE COMPRESSION POINT
    # One tone at the interpolated input, then two tones of the same peak envelope power.
    level = round(point["input_dbm"], 2)
    single = bench.single_tone(source_amplitude(level), code)
    lines = largesignal.tone_levels(single["time"], single["load"], SINGLE, "f1", SETTLE, SETTLE + RECORD)
    print(f"p1db_gain_drop_db = {point['gain_db'] - single['gain_db']:.4g}")
    print(f"p1db_supply_ma = {single['supply_ma']:.4g}")
    for name in ("2f1", "3f1"):
        print(f"p1db_{name.replace('+', '_')}_dbm = {lines[name]['dbm']:.4g}")
        print(f"p1db_{name.replace('+', '_')}_dbc = {lines[name]['dbc']:.4g}")

    pair = bench.two_tone(source_amplitude(level - 6), "pep", code)
    pair_lines = largesignal.tone_levels(pair["time"], pair["load"], PAIR, "f1", SETTLE, SETTLE + RECORD)
    print(f"pep_tone_dbm = {level - 6:.4g}")
    print(f"pep_imd3_dbc = {pair['imd3_dbc']:.4g}")
    with open(folder / "harmonics.csv", "w") as table:
        table.write("drive,input_dbm,line,frequency_hz,dbm,dbc\n")
        for name in SINGLE:
            table.write(f"single,{level:.2f},{name},{SINGLE[name]:.0f},{lines[name]['dbm']:.3f},{lines[name]['dbc']:.3f}\n")
        for name in PAIR:
            table.write(f"pair,{level - 6:.2f},{name},{PAIR[name]:.0f},"
                        f"{pair_lines[name]['dbm']:.3f},{pair_lines[name]['dbc']:.3f}\n")
            if name not in ("f1", "f2"):
                print(f"pep_{name.replace('+', '_')}_dbm = {pair_lines[name]['dbm']:.4g}")
    print(f"points = {len(powers)}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"power: {error}")
