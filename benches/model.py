import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.macrobench import model_two_tone, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

START_DBM, LAST_DBM, STEP_DB = -20, -6, 2
QUALIFY_DBC = -45
CODES_COMPARED = 3
COMPRESSION_DB = 1
# Codes refitted at each raised power, the worst at -20 dBm
REFITTED = 6


def transistor_runs(bench):
    """First power, in 2 dB steps from -20 dBm, at which three codes are worse than -45 dBc on the transistors."""
    start = bench.search(source_amplitude(START_DBM))
    worst = sorted(start, key=lambda code: start[code]["predicted"], reverse=True)
    third_at_start = start[worst[CODES_COMPARED - 1]]["predicted"]
    power = START_DBM
    while power <= LAST_DBM:
        # Transients run only where the fit has three codes worse than -45 dBc. A cubic's IMD3 rises
        # 2 dB a dB, so the -20 dBm fit passes over powers that are far short without refitting.
        estimate = third_at_start + 2 * (power - START_DBM)
        if estimate < QUALIFY_DBC:
            print(f"{power} dBm: third-worst code estimated at {estimate:.1f} dBc from the {START_DBM} dBm fit, "
                  "no transients", file=sys.stderr)
            power += STEP_DB
            continue

        amplitude = source_amplitude(power)
        rows = start if power == START_DBM else bench.search(amplitude, worst[:REFITTED])
        ranked = sorted(rows, key=lambda code: rows[code]["predicted"], reverse=True)[:CODES_COMPARED]
        third = rows[ranked[-1]]["predicted"]
        print(f"{power} dBm: worst predicted codes {ranked}, third at {third:.1f} dBc", file=sys.stderr)
        if third < QUALIFY_DBC:
            print(f"{power} dBm: no transients", file=sys.stderr)
            power += STEP_DB
            continue

        runs = {}
        for code in ranked:
            bench.pins(code)
            network = bench.networks()
            result = bench.two_tone(amplitude, f"code{code}", code)
            compression = network["gain_db"] - result["gain_db"]
            print(f"{power} dBm, code {code}: IMD3 {result['imd3_dbc']:.2f} dBc, gain {result['gain_db']:.2f} dB "
                  f"({compression:.2f} dB below small signal), cascode margin {result['vds_margin']:.3f} V",
                  file=sys.stderr)
            if compression > COMPRESSION_DB:
                raise ValueError(f"code {code} is {compression:.2f} dB compressed at {power} dBm before three "
                                 "codes qualify, so no figure")
            # A two-tone gain well above the AC gain means the stage is not the amplifier that the AC
            # run describes (an oscillation, for one), so no model can be compared with it.
            if compression < -COMPRESSION_DB:
                raise ValueError(f"code {code} has {-compression:.2f} dB more gain at {power} dBm than at small "
                                 "signal, so no figure")
            runs[code] = {"row": rows[code], "network": network, "result": result}
        if all(run["result"]["imd3_dbc"] > QUALIFY_DBC for run in runs.values()):
            return power, amplitude, runs
        power += STEP_DB
    raise ValueError(f"fewer than three codes worse than {QUALIFY_DBC} dBc up to {LAST_DBM} dBm, so no figure")


def main():
    folder, session, bench = open_bench("model_transistors.sp", "Wralin model bench, transistors")

    # TRANSISTORS
    power, amplitude, runs = transistor_runs(bench)

    # MODEL
    models = model_two_tone(session, folder, "model_stage.sp", "Wralin model bench, Verilog-A stage",
                            {code: (run["row"]["total"], run["network"]["y"]) for code, run in runs.items()},
                            amplitude, bench.vdd)

    errors = []
    for code, run in runs.items():
        transistor, model = run["result"]["imd3_dbc"], models[code]["imd3_dbc"]
        errors.append(abs(model - transistor))
        a1 = run["row"]["total"][0]
        print(f"code {code}: transistors {transistor:.2f} dBc, model {model:.2f} dBc, fit predicted "
              f"{run['row']['predicted']:.2f} dBc; gain {run['result']['gain_db']:.2f} dB against the model's "
              f"{models[code]['gain_db']:.2f} dB; |Y21| / a1 {abs(run['network']['y'][1, 0]) / a1:.3f}", file=sys.stderr)
        print(f"model_code = {code}")
    print(f"model_pin_dbm = {power}")
    print(f"vds_margin_v = {min(run['result']['vds_margin'] for run in runs.values()):.4g}")
    print(f"imd3_error_db = {max(errors):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"model: {error}")
