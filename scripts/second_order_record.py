import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.records import figures as printed, statuses  # noqa: E402

BENCHES = {"bare": "second_order", "package": "second_order_package"}


def figures(path):
    return dict(printed(path.read_text(), path))


def run(folder, case, board):
    where = folder / f"{case}.{board}" / "spec" / BENCHES[board] / "tt"
    found = figures(where / "command.log")
    for name in ("dc_code", "best_code", "bracketed", "imd3_dbc", "gain_db", "imd3_dc_pick_dbc"):
        if name not in found:
            raise ValueError(f"{where}: no {name}")
    with (where / "codes.csv").open() as handle:
        rows = {int(row["code"]): row for row in csv.DictReader(handle)}
    best, pick = int(found["best_code"]), int(found["dc_code"])
    if best not in rows or pick not in rows:
        raise ValueError(f"{where}: codes.csv lacks the optimum or the DC pick")
    # the table's own digits, finer than the printed figures
    return found | {"codes": {code: float(row["imd3_dbc"]) for code, row in rows.items()},
                    "imd3_dbc": float(rows[best]["imd3_dbc"]), "gain_db": float(rows[best]["gain_db"]),
                    "imd3_dc_pick_dbc": float(rows[pick]["imd3_dbc"])}


def best(folder, board):
    if statuses(folder).get(("baseline", board)) != 0:
        raise ValueError(f"the {board} baseline did not run")
    return int(run(folder, "baseline", board)["best_code"])


def main(folder):
    runs = statuses(folder)
    lines = [f"Second-order record, written by scripts/second_order_record.py from the runs under {folder}", ""]
    lines += [f"run {' '.join(name)}: exit {status}" for name, status in runs.items()]
    lines.append("")

    # FILTERS ALONE
    if runs.get(("filters", "tt")) == 0:
        check = figures(folder / "filters" / "spec" / "second_order_filters" / "tt" / "command.log")
        for name, band in (("harmonic", "1.79 to 1.83 GHz"), ("difference", "9 to 11 MHz")):
            lines.append(f"{name} filter: 1 - H at most {check[f'{name}_stop_db']:.1f} dB over {band}, "
                         f"{check[f'{name}_fundamental_db']:+.4f} dB and {check[f'{name}_fundamental_deg']:+.2f} deg "
                         f"at 900 MHz, {check[f'{name}_dc']:.6f} at 1 Hz")
        lines.append("")

    # CASES
    lines.append("board    case                        DC pick  optimum  move  IMD3 opt  IMD3 DC pick  gain     codes")
    for board in BENCHES:
        baseline = run(folder, "baseline", board) if runs.get(("baseline", board)) == 0 else None
        for (case, where), status in runs.items():
            if where != board or status != 0:
                continue
            result = run(folder, case, board)
            move = f"{result['best_code'] - baseline['best_code']:+4.0f}" if baseline else "   ?"
            mark = "" if result["bracketed"] else " (not bracketed)"
            codes = " ".join(f"{code}:{value:.2f}" for code, value in sorted(result["codes"].items()))
            lines.append(f"{board:8} {case:27} {result['dc_code']:7.0f}  {result['best_code']:7.0f}  {move}  "
                         f"{result['imd3_dbc']:8.2f}  {result['imd3_dc_pick_dbc']:12.2f}  {result['gain_db']:.3f}  "
                         f"{codes}{mark}")
    print("\n".join(lines))

    failed = [" ".join(name) for name, status in runs.items() if status != 0]
    if failed:
        raise ValueError(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        if sys.argv[1] == "--best":
            print(best(Path(sys.argv[2]), sys.argv[3]))
        else:
            main(Path(sys.argv[1]))
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"second_order_record: {error}")
