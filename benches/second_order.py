import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import nonlinear, second_order  # noqa: E402
from wralin.macrobench import SOURCE_AMPLITUDE, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402


def main(package, case, start):
    notes = []

    def edit(text):
        edited, removed = second_order.idealise(text, case)
        notes.extend(removed)
        return edited

    board = "package" if package else "bare"
    folder, _, bench = open_bench(f"second_order_{board}.sp", f"Wralin second-order study, {case}, {board}", package, edit)
    for note in notes:
        print(f"{case}: {note}", file=sys.stderr)

    # DC PICK
    # No filter passes DC, so the pick must be the product's own.
    rows = bench.search(SOURCE_AMPLITUDE)
    dc_pick = nonlinear.best_code({code: row["total"][2] for code, row in rows.items()})

    # BRACKETED OPTIMUM
    results = {}

    def measure(code):
        result = bench.two_tone(SOURCE_AMPLITUDE, f"code {code}", code)
        results[code] = {key: value for key, value in result.items() if key not in ("time", "load")}
        print(f"{case} {board}: code {code} IMD3 {result['imd3_dbc']:.2f} dBc, gain {result['gain_db']:.3f} dB",
              file=sys.stderr, flush=True)
        return result["imd3_dbc"]

    best, measured, bracketed = second_order.bracketed_optimum(measure, dc_pick if start is None else start)
    if dc_pick not in measured:
        measure(dc_pick)

    with open(folder / "codes.csv", "w") as table:
        table.write("code,imd3_dbc,gain_db,gate_mv,x_v,vds_margin_v\n")
        for code in sorted(results):
            row = results[code]
            table.write(f"{code},{row['imd3_dbc']:.4f},{row['gain_db']:.4f},{row['gate_mv']:.4f},"
                        f"{row['x_v']:.4f},{row['vds_margin']:.4f}\n")

    figures = [f"dc_code = {dc_pick}", f"best_code = {best}", f"bracketed = {int(bracketed)}",
               f"imd3_dbc = {results[best]['imd3_dbc']:.4f}", f"gain_db = {results[best]['gain_db']:.4f}",
               f"imd3_dc_pick_dbc = {results[dc_pick]['imd3_dbc']:.4f}",
               f"gain_dc_pick_db = {results[dc_pick]['gain_db']:.4f}"]
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser()
        parser.add_argument("--package", action="store_true", help="the macro in benches/package.spice")
        arguments = parser.parse_args()
        case = os.environ.get("SECOND_ORDER_CASE")
        if not case:
            raise ValueError("SECOND_ORDER_CASE names no case (baseline, or suspects joined by +)")
        start = os.environ.get("SECOND_ORDER_START")
        main(arguments.package, case, int(start) if start else None)
    except (NgspiceError, ValueError) as error:
        sys.exit(f"second_order: {error}")
