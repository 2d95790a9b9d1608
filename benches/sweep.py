import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import nonlinear  # noqa: E402
from wralin.macrobench import CODES, model_two_tone, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

POWERS = range(-30, -5, 2)   # dBm a tone


def coefficients(bench):
    """Per code: the macro's networks and a cubic fitted over each power's envelope, from one DC sweep."""
    rows = {}
    with bench.sweeping():
        for code in CODES:
            bench.pins(code)
            division = bench.divisions()
            network = bench.networks()
            spans = {power: 2 * division["rfin"] * source_amplitude(power) for power in POWERS}

            # One sweep at the smallest envelope's step serves the fits of every power.
            sweep, current = bench.sweep(division["main"], division["aux"], max(spans.values()),
                                         step=min(spans.values()) / 10)
            fits = {power: nonlinear.taylor_fit(sweep, current, span) for power, span in spans.items()}
            rows[code] = {"division": division, "network": network, "fits": fits}
    return rows


def main():
    folder, session, bench = open_bench("sweep_transistors.sp", "Wralin model sweep, coefficients from the transistors")

    # COEFFICIENTS
    rows = coefficients(bench)

    # MODEL AT EVERY POWER AND CODE
    with open(folder / "sweep.csv", "w") as table:
        table.write("power_dbm,code,a1,a2,a3,model_imd3_dbc,fit_imd3_dbc,model_gain_db\n")
        for power in POWERS:
            stages = {code: (rows[code]["fits"][power], rows[code]["network"]["y"]) for code in CODES}
            results = model_two_tone(session, folder, f"model_{-power}dbm.sp",
                                     f"Wralin model sweep at {power} dBm a tone", stages,
                                     source_amplitude(power), bench.vdd)
            for code in CODES:
                a1, a2, a3 = rows[code]["fits"][power]
                rfin = rows[code]["division"]["rfin"] * source_amplitude(power)
                fit = nonlinear.imd3_from_taylor(a1, a3, rfin)
                table.write(f"{power},{code},{a1:.6g},{a2:.6g},{a3:.6g},{results[code]['imd3_dbc']:.3f},"
                            f"{fit:.3f},{results[code]['gain_db']:.3f}\n")
            best = min(CODES, key=lambda code: abs(rows[code]["fits"][power][2]))
            print(f"{power} dBm: least |a3| at code {best}, model IMD3 there {results[best]['imd3_dbc']:.2f} dBc, "
                  f"worst code {max(results, key=lambda code: results[code]['imd3_dbc'])}", file=sys.stderr)
            if power == -20:
                print(f"best_code = {best}")
                print(f"imd3_model_dbc = {results[best]['imd3_dbc']:.4g}")
    print(f"points = {len(POWERS) * len(CODES)}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"sweep: {error}")
