import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.records import statuses  # noqa: E402

AGREEMENT_DB = 3
REFERENCE_DBM = -20


def read_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    try:
        return [{key: float(value) for key, value in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None


def data(folder, bench, corner, table):
    return folder / f"{bench}.{corner}" / "spec" / bench / corner / table


def main():
    folder = Path(sys.argv[1])
    runs = statuses(folder)
    lines = [f"Model sweep record, written by scripts/sweep_record.py from the runs under {folder}", ""]
    failed = [f"{bench} {corner}" for (bench, corner), status in runs.items() if status != 0]
    for (bench, corner), status in runs.items():
        lines.append(f"run {bench}.{corner}: exit {status}")
    lines.append("")

    # MODEL AT EACH CORNER
    model = {}
    for (bench, corner), status in runs.items():
        if bench != "sweep" or status != 0:
            continue
        rows = read_table(data(folder, bench, corner, "sweep.csv"))
        model[corner] = {(row["power_dbm"], row["code"]): row for row in rows}
        reference = [row for row in rows if row["power_dbm"] == REFERENCE_DBM]
        best = min(reference, key=lambda row: abs(row["a3"]))
        worst = max(reference, key=lambda row: row["model_imd3_dbc"])
        lines.append(f"{corner}, model at {REFERENCE_DBM} dBm a tone: least |a3| at code {best['code']:.0f} "
                     f"({best['model_imd3_dbc']:.1f} dBc), worst code {worst['code']:.0f} "
                     f"({worst['model_imd3_dbc']:.1f} dBc)")
        for power in sorted({row["power_dbm"] for row in rows}):
            at_power = [row for row in rows if row["power_dbm"] == power]
            least = min(at_power, key=lambda row: abs(row["a3"]))
            lines.append(f"  {power:5.0f} dBm: code {least['code']:2.0f} {least['model_imd3_dbc']:7.1f} dBc, "
                         f"worst {max(row['model_imd3_dbc'] for row in at_power):7.1f} dBc, "
                         f"gain {least['model_gain_db']:.2f} dB")
    lines.append("")

    # TRANSISTOR POINTS BESIDE THE MODEL
    if runs.get(("sweep_points", "tt")) == 0 and "tt" in model:
        lines.append(f"tt, transistors against the model (apart by more than {AGREEMENT_DB} dB: marked)")
        for point in read_table(data(folder, "sweep_points", "tt", "points.csv")):
            row = model["tt"].get((point["power_dbm"], point["code"]))
            if row is None:
                raise ValueError(f"no model point at {point['power_dbm']} dBm, code {point['code']}")
            error = row["model_imd3_dbc"] - point["imd3_dbc"]
            mark = " *" if abs(error) > AGREEMENT_DB else ""
            lines.append(f"  {point['power_dbm']:5.0f} dBm, code {point['code']:2.0f}: transistors "
                         f"{point['imd3_dbc']:7.1f} dBc, model {row['model_imd3_dbc']:7.1f} dBc, "
                         f"{error:+6.1f} dB, {point['compression_db']:.2f} dB compressed, cascode margin "
                         f"{point['vds_margin_v']:.3f} V{mark}")

    print("\n".join(lines))
    if failed:
        sys.exit(f"sweep_record: failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"sweep_record: {error}")
