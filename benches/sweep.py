import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wralin import nonlinear, spectrum, stagemodel  # noqa: E402
from wralin.macrobench import CODES, F1, F2, RECORD, SETTLE, STEP, open_bench, without_includes  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

OSDI = ROOT / "build" / "model" / "wralin_stage.osdi"
POWERS = range(-30, -5, 2)   # dBm a tone


def coefficients(bench):
    """Per code: the macro's networks and a cubic fitted over each power's envelope, from one DC sweep."""
    bench.session.command("option reltol=1e-7 abstol=1e-13 vntol=1e-9")
    bench.resistance = bench.gate_resistances()
    rows = {}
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
    bench.session.command("option reltol=1e-4 abstol=1e-12 vntol=1e-6")
    return rows


def model_imd3(session, folder, vdd, rows, power):
    """Every code's model at one power, in one circuit."""
    amplitude = source_amplitude(power)
    stages = [stagemodel.stage(code, rows[code]["fits"][power], rows[code]["network"]["y"], amplitude, (F1, F2), F1)
              for code in CODES]
    deck = folder / f"model_{-power}dbm.sp"
    deck.write_text(stagemodel.deck(f"Wralin model sweep at {power} dBm a tone",
                                    without_includes(ROOT / "benches" / "board.spice"), stages, vdd))
    session.command(f"source {deck}")
    session.command(f"save {' '.join(f'load{code}' for code in CODES)}")
    session.command(f"tran {STEP:g} {SETTLE + RECORD:g} 0 {STEP:g}")
    time = session.vector("time")
    return {code: spectrum.two_tone(time, session.vector(f"load{code}"), F1, F2, SETTLE, SETTLE + RECORD)
            for code in CODES}


def main():
    if not OSDI.exists():
        raise ValueError(f"{OSDI.relative_to(ROOT)} is missing, run make model")
    folder, session, bench = open_bench("sweep_transistors.sp", "Wralin model sweep, coefficients from the transistors")

    # COEFFICIENTS
    rows = coefficients(bench)

    # MODEL AT EVERY POWER AND CODE
    session.command(f"osdi {OSDI}")
    with open(folder / "sweep.csv", "w") as table:
        table.write("power_dbm,code,a1,a2,a3,model_imd3_dbc,fit_imd3_dbc,model_gain_db\n")
        for power in POWERS:
            results = model_imd3(session, folder, bench.vdd, rows, power)
            for code in CODES:
                a1, a2, a3 = rows[code]["fits"][power]
                rfin = rows[code]["division"]["rfin"] * source_amplitude(power)
                fit = nonlinear.imd3_from_taylor(a1, a3, rfin)
                gain = spectrum.power_dbm(results[code]["f1"], 50) - spectrum.available_dbm(source_amplitude(power), 50)
                table.write(f"{power},{code},{a1:.6g},{a2:.6g},{a3:.6g},{results[code]['imd3_dbc']:.3f},"
                            f"{fit:.3f},{gain:.3f}\n")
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
