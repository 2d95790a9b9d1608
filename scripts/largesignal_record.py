import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wralin import largesignal  # noqa: E402
from wralin.records import statuses  # noqa: E402

TARGET = "make largesignal"
SLOPE_SPAN = (-26, -12)        # dBm a tone
HARMONIC_DBM = -20             # dBm a tone, the specification's two-tone test
LIMIT_DBM = -30                # stated harmonic level at the load that the filter must reach
BANDS = {"1.8 GHz": ("2f1", "f1+f2", "2f2"), "2.7 GHz": ("3f1",)}
DPI = 90
FIGURE_SIZE = (560 / DPI, 340 / DPI)


def data(folder, bench, corner):
    return folder / f"{bench}.{corner}" / "spec" / bench / corner


def source(folder, bench, corner):
    text = (data(folder, bench, corner) / "cells.spice").read_text()
    if "* wralin_core, extracted" in text:
        return "extracted core"
    if ".subckt wralin_core " in text:
        return "schematic core"
    raise ValueError(f"{bench}.{corner}: no wralin_core in the run's cells")


def printed(folder, bench, corner):
    figures = {}
    for line in (data(folder, bench, corner) / "command.log").read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def read_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path.name}: no rows")
    try:
        return [{key: value if key in ("drive", "line") else float(value) for key, value in row.items()}
                for row in rows]
    except (TypeError, ValueError) as error:
        raise ValueError(f"{path.name}: {error}") from None


def column(rows, name):
    return np.array([row[name] for row in rows])


# RECORD
def compression(folder, corner, lines):
    rows = read_table(data(folder, "power", corner) / "power.csv")
    figures = printed(folder, "power", corner)
    point = largesignal.compression_point(column(rows, "power_dbm"), column(rows, "output_dbm"))
    run = f"power.{corner}, {source(folder, 'power', corner)}"
    lines.append(f"{corner}, code {figures['code']:.0f} ({run})")
    lines.append(f"  small-signal gain {point['gain_db']:.2f} dB at {rows[0]['power_dbm']:.0f} dBm, "
                 f"1 dB compression at {point['input_dbm']:.2f} dBm in, {point['output_dbm']:.2f} dBm out")
    lines.append(f"  rerun at the compression input: {figures['p1db_gain_drop_db']:.2f} dB below the small-signal gain, "
                 f"{figures['p1db_supply_ma']:.2f} mA")
    lines.append(f"  RFIN {figures['rfin_r_ohm']:.1f} ohm parallel {figures['rfin_c_pf']:.3f} pF, "
                 f"RFOUT {figures['rfout_r_ohm']:.1f} ohm parallel {figures['rfout_c_pf']:.3f} pF at 900 MHz")
    lines.append("  input dBm, gain dB, output dBm, supply mA, 2f1 dBc, 3f1 dBc")
    for row in rows:
        lines.append(f"  {row['power_dbm']:6.1f} {row['gain_db']:7.2f} {row['output_dbm']:7.2f} {row['supply_ma']:7.2f} "
                     f"{row['h2_dbc']:7.1f} {row['h3_dbc']:7.1f}")
    return rows, point


def harmonics_at_drive(folder, corner):
    """Harmonic levels in dBm from the two-tone sweep at -20 dBm a tone and from the run near compression."""
    levels = {}
    if (folder / f"im3_power_17.{corner}").is_dir():
        rows = [row for row in read_table(data(folder, "im3_power_17", corner) / "im3_power.csv")
                if row["power_dbm"] == HARMONIC_DBM]
        if len(rows) != 1:
            raise ValueError(f"im3_power_17.{corner}: no single row at {HARMONIC_DBM} dBm a tone")
        levels[f"two tones at {HARMONIC_DBM} dBm a tone (im3_power_17.{corner})"] = {
            name: rows[0][f"{name}_dbm"] for name in ("f1", "2f1", "f1+f2", "2f2", "3f1")}
    rows = read_table(data(folder, "power", corner) / "harmonics.csv")
    for drive, label in (("single", "one tone at 1 dB compression"),
                         ("pair", "two tones of the same peak envelope power")):
        chosen = [row for row in rows if row["drive"] == drive]
        if not chosen:
            raise ValueError(f"power.{corner}: no {drive} rows in harmonics.csv")
        levels[f"{label}, {chosen[0]['input_dbm']:.2f} dBm a tone (power.{corner})"] = {
            row["line"]: row["dbm"] for row in chosen}
    return levels


def filter_lines(levels, lines):
    needed = {band: 0.0 for band in BANDS}
    for label, lines_dbm in levels.items():
        lines.append(f"  {label}")
        for name, level in lines_dbm.items():
            lines.append(f"    {name:6s} {level:7.1f} dBm {level - lines_dbm['f1']:7.1f} dBc")
        for band, names in BANDS.items():
            present = [lines_dbm[name] for name in names if name in lines_dbm]
            needed[band] = max(needed[band], largesignal.attenuation_db(present, LIMIT_DBM))
    for band, attenuation in needed.items():
        lines.append(f"  filter attenuation at {band} for every line under {LIMIT_DBM} dBm: {attenuation:.1f} dB")


def im3_sweep(folder, bench, corner, lines):
    rows = read_table(data(folder, bench, corner) / "im3_power.csv")
    fit = largesignal.slope(column(rows, "power_dbm"), column(rows, "imd3_dbc"), *SLOPE_SPAN)
    lines.append(f"IM3 against power, {corner}, code {rows[0]['code']:.0f} ({bench}.{corner}, "
                 f"{source(folder, bench, corner)}): slope {fit['slope']:.2f} dB a dB from {SLOPE_SPAN[0]} to "
                 f"{SLOPE_SPAN[1]} dBm a tone, worst residual {fit['worst_residual_db']:.2f} dB")
    lines.append("  dBm a tone, IMD3 dBc, gain dB, supply mA, cascode margin V")
    for row in rows:
        lines.append(f"  {row['power_dbm']:6.1f} {row['imd3_dbc']:8.2f} {row['gain_db']:7.2f} {row['supply_ma']:7.2f} "
                     f"{row['vds_margin_v']:7.3f}")
    return rows, fit


def step_check(folder, corner, lines):
    rows = read_table(data(folder, "harmonic_step", corner) / "harmonic_step.csv")
    lines.append(f"Time step, {corner} (harmonic_step.{corner}): levels at 4 ps less those at 2 ps")
    for power in sorted({row["power_dbm"] for row in rows}):
        pair = sorted((row for row in rows if row["power_dbm"] == power), key=lambda row: -row["step_s"])
        if len(pair) != 2:
            raise ValueError(f"harmonic_step.{corner}: {len(pair)} runs at {power} dBm, expected two")
        moved = ", ".join(f"{name} {pair[0][f'{name}_dbm'] - pair[1][f'{name}_dbm']:+.3f} dB"
                          for name in ("f1", "2f1", "3f1"))
        lines.append(f"  {power:5.0f} dBm: {moved}, supply {pair[0]['supply_ma'] - pair[1]['supply_ma']:+.4f} mA")


# PLOTS
def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6})
    return plt.subplots(figsize=FIGURE_SIZE)


def plot_power(rows, point, path):
    figure, axes = new_axes()
    power = column(rows, "power_dbm")
    axes.plot(power, column(rows, "output_dbm"), "o-", color="tab:blue", label="output at f1")
    axes.plot(power, power + point["gain_db"], ":", color="tab:blue", label="small-signal gain")
    axes.plot(power, column(rows, "h2_dbm"), "s-", color="tab:orange", label="2f1")
    axes.plot(power, column(rows, "h3_dbm"), "^-", color="tab:green", label="3f1")
    axes.plot(point["input_dbm"], point["output_dbm"], "kx", markersize=8, label="1 dB compression")
    axes.set_xlabel("Available input power (dBm)")
    axes.set_ylabel("Power at the load (dBm)")
    axes.grid(alpha=0.3)
    current = axes.twinx()
    current.plot(power, column(rows, "supply_ma"), "d--", color="tab:red", label="supply current")
    current.set_ylabel("Supply current (mA)", color="tab:red")
    handles = axes.get_legend_handles_labels()
    extra = current.get_legend_handles_labels()
    axes.legend(handles[0] + extra[0], handles[1] + extra[1], loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def plot_im3(sweeps, path):
    figure, axes = new_axes()
    for (code, (rows, fit)), colour in zip(sorted(sweeps.items()), ("tab:blue", "tab:red")):
        power = column(rows, "power_dbm")
        axes.plot(power, column(rows, "imd3_dbc"), "o", color=colour, label=f"code {code}")
        axes.plot(power, fit["intercept"] + fit["slope"] * power, "-", color=colour, alpha=0.6,
                  label=f"fit, {fit['slope']:.2f} dB a dB")
    axes.set_xlabel("Available input power a tone (dBm)")
    axes.set_ylabel("IMD3 (dBc)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def main():
    folder, plots = Path(sys.argv[1]), Path(sys.argv[2])
    runs = statuses(folder)
    lines = [f"Large-signal record, written by scripts/largesignal_record.py from the runs under {folder}", ""]
    for (bench, corner), status in runs.items():
        lines.append(f"run {bench}.{corner}: exit {status}")
    lines.append("")
    done = {key for key, status in runs.items() if status == 0}

    # COMPRESSION, SUPPLY CURRENT AND PORTS
    tt_power = None
    for bench, corner in sorted(done):
        if bench != "power":
            continue
        rows, point = compression(folder, corner, lines)
        lines.append(f"  harmonics at the load, {corner}")
        filter_lines(harmonics_at_drive(folder, corner), lines)
        lines.append("")
        if corner == "tt":
            tt_power = rows, point

    # IM3 AGAINST POWER
    sweeps = {}
    for bench, corner in sorted(done):
        if bench.startswith("im3_power_"):
            rows, fit = im3_sweep(folder, bench, corner, lines)
            if corner == "tt":
                sweeps[int(rows[0]["code"])] = rows, fit
            lines.append("")

    # TIME STEP
    for bench, corner in sorted(done):
        if bench == "harmonic_step":
            step_check(folder, corner, lines)

    if tt_power is not None:
        plot_power(*tt_power, plots / "largesignal_power_tt.png")
    if sweeps:
        plot_im3(sweeps, plots / "largesignal_imd3_tt.png")

    print("\n".join(lines))
    failed = [f"{bench}.{corner}" for (bench, corner), status in runs.items() if status != 0]
    if failed:
        sys.exit(f"largesignal_record: failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"largesignal_record: {error}")
