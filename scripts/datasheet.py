import csv
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wralin import figures, settling, spicedata, stability  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
NETWORKS = {"code0": "code 0", "code16": "code 16", "code31": "code 31", "bypass": "bypass"}
CODES = (0, 31)
SWEEP = (0.1e9, 10e9)
ROW_BAND = (0.1e9, 5e9)      # rollett_k row
UPPER_BAND = (5e9, 10e9)
CARRIER = 900e6
CARRIER_TOLERANCE = 1e6      # no interpolation, the sweep must hold the carrier
WINDOW = 1e-6                # current averaging before EN falls and at the end of the run
IMD3_POWER = -20             # dBm a tone, the specification's two-tone test
IMD3_LIMIT = -40             # imd3 row
AGREEMENT_DB = 3             # model_agreement row

FIGURE_SIZE = (600 / 90, 400 / 90)
DPI = 90
COLOURS = {"code0": "tab:red", "code16": "tab:orange", "code31": "tab:blue", "bypass": "tab:grey"}


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path      # the signoff --out folder
    source: str
    target: str       # the make target that ran it

    @property
    def name(self):
        return f"{self.bench}.{self.corner}"

    @property
    def data(self):
        return self.folder / "spec" / self.bench / self.corner

    def caption(self):
        return f"{self.corner}, {self.source}, run {self.name} ({self.target})"


# RUNS
def source(data):
    cells = data / "cells.spice"
    text = cells.read_text()
    if "* wralin_core, extracted" in text:
        return "extracted core layout"
    if ".subckt wralin_core " in text:
        return "schematic"
    raise ValueError(f"{cells}: no wralin_core in the run's cells")


def find_run(runs, bench, corner, target="make datasheet", model=False):
    folder = runs / f"{bench}.{corner}"
    data = folder / "spec" / bench / corner
    if not data.is_dir():
        raise FileNotFoundError(f"{data}: no {bench} run at {corner}")
    kind = f"model fitted on the {source(data)}" if model else source(data)
    return Run(bench, corner, folder, kind, target)


def corner_vdd(name):
    limits = tomllib.loads((ROOT / "signoff" / "wralin.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return float(corner["vdd"])
    raise ValueError(f"no corner {name} in the limits")


# DATA
def networks(run):
    loaded = {}
    for case in NETWORKS:
        network = skrf.Network(str(run.data / f"{case}.s2p"))
        if network.f[0] > SWEEP[0] or network.f[-1] < SWEEP[1]:
            raise ValueError(f"{run.name} {case}: sweep {network.f[0]:g} to {network.f[-1]:g} Hz "
                             f"does not cover {SWEEP[0]:g} to {SWEEP[1]:g} Hz")
        loaded[case] = network
    return loaded


def at_carrier(network):
    index = int(np.argmin(np.abs(network.f - CARRIER)))
    if abs(network.f[index] - CARRIER) > CARRIER_TOLERANCE:
        raise ValueError(f"{network.name}: no point within {CARRIER_TOLERANCE:g} Hz of {CARRIER:g} Hz")
    return index


def edge(time, trace, threshold, after, falling=False):
    if falling:
        trace = -trace
        threshold = -threshold
    crossing = figures.rise_time(time, trace, threshold, after=after)
    if crossing is None:
        raise ValueError(f"no {'falling' if falling else 'rising'} edge after {after:g} s")
    return crossing


def wake(run, code):
    vdd = corner_vdd(run.corner)
    data = spicedata.read_wrdata(run.data / f"wake_code{code}.dat")
    time, supply = spicedata.trace(data["time"], data["supply"])
    half = vdd / 2
    en_rise = edge(time, data["en"], half, time[0])
    en_fall = edge(time, data["en"], half, en_rise, falling=True)
    ready_rise = edge(time, data["ready"], half, en_rise)
    ready_fall = edge(time, data["ready"], half, ready_rise, falling=True)
    if not ready_rise < en_fall - WINDOW:
        raise ValueError(f"{run.name} code {code}: READY rose at {ready_rise:g} s, inside the active window")
    if time[-1] - WINDOW < ready_fall:
        raise ValueError(f"{run.name} code {code}: READY falls within the last {WINDOW:g} s")
    return {
        "time": time, "supply": supply,
        "en": (en_rise, en_fall), "ready": (ready_rise, ready_fall),
        "active": settling.window_mean(time, supply, en_fall - WINDOW, en_fall),
        "off": settling.window_mean(time, supply, time[-1] - WINDOW, time[-1]),
    }


# PLOTS
def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6})
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, run, path, also=None, caption=None):
    import matplotlib.pyplot as plt

    if caption is None:
        caption = run.caption() if also is None else f"{run.caption()}; {also.caption()}"
    figure.text(0.01, 0.01, caption, fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def plot_sparameters(runs, doc):
    run = runs["sparam"]["tt"]
    figure, (gain, match) = new_figure(2)
    for case, network in networks(run).items():
        frequency = network.f / 1e9
        colour = COLOURS[case]
        gain.plot(frequency, network.s_db[:, 1, 0], color=colour, label=NETWORKS[case])
        match.plot(frequency, network.s_db[:, 0, 0], color=colour, label=f"S11 {NETWORKS[case]}")
        match.plot(frequency, network.s_db[:, 1, 1], color=colour, linestyle="--", label=f"S22 {NETWORKS[case]}")
    gain.set_title("Gain and match through the board, 50 ohm ports, tt")
    gain.set_ylabel("|S21| (dB)")
    match.set_ylabel("|S11|, |S22| (dB)")
    match.set_xlabel("frequency (GHz)")
    match.set_xlim(*(edge / 1e9 for edge in SWEEP))
    for axes in (gain, match):
        axes.axvline(CARRIER / 1e9, color="black", linewidth=0.5, linestyle=":")
        axes.grid(alpha=0.3)
    gain.legend(ncol=4, loc="upper right")
    match.legend(ncol=4, loc="lower right")
    return [save(figure, run, doc / "datasheet_sparam_tt.png")]


def plot_stability(runs, doc):
    paths = []
    for corner in CORNERS:
        run = runs["sparam"][corner]
        figure, (k_axes, mu_axes) = new_figure(2)
        for case, network in networks(run).items():
            frequency = network.f / 1e9
            k_axes.plot(frequency, stability.rollett_k(network), color=COLOURS[case], label=NETWORKS[case])
            mu_axes.plot(frequency, stability.edwards_sinsky_mu(network), color=COLOURS[case], label=NETWORKS[case])
        k_axes.set_title(f"Rollett K and Edwards-Sinsky mu, 50 ohm ports through the board, {corner}")
        k_axes.set_ylabel("K")
        mu_axes.set_ylabel("mu")
        mu_axes.set_xlabel("frequency (GHz)")
        mu_axes.set_xlim(*(edge / 1e9 for edge in SWEEP))

        # K reaches several hundred at 0.1 GHz, so the axis is cut to show the margin above 1.
        k_axes.set_ylim(0.8, 3.0)
        mu_axes.set_ylim(0.9, 1.9)
        for axes in (k_axes, mu_axes):
            axes.axhline(1.0, color="black", linewidth=0.8)
            axes.axvline(ROW_BAND[1] / 1e9, color="black", linewidth=0.8, linestyle="--")
            axes.grid(alpha=0.3)
        k_axes.text(ROW_BAND[1] / 1e9, 0.85, " rollett_k band edge", va="bottom", fontsize=6)
        k_axes.text(SWEEP[0] / 1e9, 1.0, " K = 1", va="bottom", fontsize=6)
        mu_axes.text(SWEEP[0] / 1e9, 1.0, "   mu = 1", va="bottom", fontsize=6)
        k_axes.legend(ncol=4, loc="upper right")
        paths.append(save(figure, run, doc / f"datasheet_stability_{corner}.png"))
    return paths


def plot_wake(runs, doc):
    run = runs["wake"]["tt"]
    results = {code: wake(run, code) for code in CODES}
    top = 1e3 * max(result["supply"].max() for result in results.values())
    styles = {0: ("tab:red", "--", 0.6), 31: ("tab:blue", ":", 0.5)}

    figure, (axes,) = new_figure()
    first = results[CODES[0]]
    for time, label in zip(first["en"], ("EN rises", "EN falls")):
        axes.axvline(time * 1e6, color="black", linewidth=0.6)
        axes.text(time * 1e6, 1.1 * top, f" {label}", fontsize=6, va="top")
    for code, result in results.items():
        colour, linestyle, height = styles[code]
        axes.plot(result["time"] * 1e6, result["supply"] * 1e3, color=colour, linewidth=0.6,
                  label=f"code {code}: {result['active'] * 1e3:.2f} mA active, {result['off'] * 1e6:.3g} uA off")
        for time, label in zip(result["ready"], ("READY rises", "READY falls")):
            axes.axvline(time * 1e6, color=colour, linewidth=0.6, linestyle=linestyle)
            axes.text(time * 1e6, height * top, f" {label} ({code})", fontsize=6, color=colour)
    axes.set_ylim(top=1.15 * top)
    axes.set_title("Supply current through wake-up and power-down, CLK running, no RF, tt")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply current (mA)")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower center")
    return [save(figure, run, doc / "datasheet_wake_tt.png")]


def read_table(path):
    with path.open() as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def plot_imd3_code(runs, doc):
    figure, (axes,) = new_figure()
    colours = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for corner in CORNERS:
        run = runs["sweep"][corner]
        rows = [row for row in read_table(run.data / "sweep.csv") if row["power_dbm"] == IMD3_POWER]
        rows.sort(key=lambda row: row["code"])
        axes.plot([row["code"] for row in rows], [row["model_imd3_dbc"] for row in rows],
                  color=colours[corner], label=f"{corner}, model")
    points = runs["sweep_points"]["tt"]
    at_power = [row for row in read_table(points.data / "points.csv") if row["power_dbm"] == IMD3_POWER]
    axes.plot([row["code"] for row in at_power], [row["imd3_dbc"] for row in at_power], "o",
              color=colours["tt"], markerfacecolor="none", label="tt, transistors")
    axes.axhline(IMD3_LIMIT, color="black", linewidth=0.8)
    axes.text(0, IMD3_LIMIT, " imd3 limit", va="bottom", fontsize=6)
    axes.set_title(f"IMD3 against trim code, {IMD3_POWER:.0f} dBm a tone at 900 and 910 MHz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("IMD3 (dBc)")
    axes.set_xlim(0, 31)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left")
    names = ", ".join(runs["sweep"][corner].name for corner in CORNERS)
    caption = f"model fitted on the {runs['sweep']['tt'].source.split('the ', 1)[-1]}, runs {names} (make sweep); {points.caption()}"
    return [save(figure, runs["sweep"]["tt"], doc / "datasheet_imd3_code.png", caption=caption)]


def plot_imd3_power(runs, doc):
    run, points = runs["sweep"]["tt"], runs["sweep_points"]["tt"]
    model = read_table(run.data / "sweep.csv")
    transistors = read_table(points.data / "points.csv")
    figure, (axes,) = new_figure()
    for code, colour in zip(sorted({row["code"] for row in transistors}), ("tab:red", "tab:orange", "tab:blue")):
        line = sorted((row for row in model if row["code"] == code), key=lambda row: row["power_dbm"])
        axes.plot([row["power_dbm"] for row in line], [row["model_imd3_dbc"] for row in line], color=colour,
                  label=f"code {code:.0f}, model")
        dots = [row for row in transistors if row["code"] == code]
        axes.plot([row["power_dbm"] for row in dots], [row["imd3_dbc"] for row in dots], "o", color=colour,
                  markerfacecolor="none", label=f"code {code:.0f}, transistors")

        # The model stops holding where it leaves the transistors by more than the agreement row's 3 dB.
        for row in dots:
            match = next(point for point in line if point["power_dbm"] == row["power_dbm"])
            if abs(match["model_imd3_dbc"] - row["imd3_dbc"]) > AGREEMENT_DB:
                axes.plot(row["power_dbm"], row["imd3_dbc"], "x", color="black", markersize=7)
    axes.plot([], [], "x", color="black", label="model off by more than 3 dB")
    axes.axhline(IMD3_LIMIT, color="black", linewidth=0.8)
    axes.set_title("IMD3 against input power, tt")
    axes.set_xlabel("input power a tone (dBm)")
    axes.set_ylabel("IMD3 (dBc)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", ncol=2)
    return [save(figure, run, doc / "datasheet_imd3_power.png", also=points)]


PLOTS = [plot_sparameters, plot_stability, plot_wake, plot_imd3_code, plot_imd3_power]


# SUMMARY
def summary(runs):
    rows = []
    for corner in CORNERS:
        run = runs["sparam"][corner]
        loaded = networks(run)
        cases = list(loaded)
        for name, factor in (("k_min", stability.k_min), ("mu_min", stability.mu_min)):
            for low, high in (ROW_BAND, UPPER_BAND):
                value, frequency, index = factor(list(loaded.values()), low, high)
                rows.append((f"{name} {low / 1e9:g}-{high / 1e9:g} GHz", corner, cases[index],
                             frequency / 1e9, value, "", run.name))
        for case, network in loaded.items():
            index = at_carrier(network)
            for label, (i, j) in (("S21", (1, 0)), ("S11", (0, 0)), ("S22", (1, 1))):
                rows.append((f"{label} at 900 MHz", corner, case, network.f[index] / 1e9,
                             float(network.s_db[index, i, j]), "dB", run.name))

    run = runs["wake"]["tt"]
    for code in CODES:
        result = wake(run, code)
        rows.append(("active supply current", "tt", f"code{code}", "", result["active"] * 1e3, "mA", run.name))
        rows.append(("power-down current", "tt", f"code{code}", "", result["off"] * 1e6, "uA", run.name))
    return rows


def write_summary(rows, path):
    with path.open("w", newline="") as handle:
        handle.write(f"# written by scripts/datasheet.py from the runs under {path.parent}\n")
        writer = csv.writer(handle)
        writer.writerow(("figure", "corner", "network", "frequency_ghz", "value", "unit", "run"))
        for figure, corner, network, frequency, value, unit, run in rows:
            frequency = f"{frequency:.3f}" if frequency != "" else ""
            writer.writerow((figure, corner, network, frequency, f"{value:.4g}", unit, run))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet.py RUNS SWEEP DOC")
    runs_folder, sweep_folder, doc = (Path(argument) for argument in sys.argv[1:])
    runs = {
        "sparam": {corner: find_run(runs_folder, "sparam", corner) for corner in CORNERS},
        "wake": {"tt": find_run(runs_folder, "wake", "tt")},
        "sweep": {corner: find_run(sweep_folder, "sweep", corner, "make sweep", model=True) for corner in CORNERS},
        "sweep_points": {"tt": find_run(sweep_folder, "sweep_points", "tt", "make sweep")},
    }

    rows = summary(runs)
    write_summary(rows, runs_folder / "summary.csv")
    for figure, corner, network, frequency, value, unit, run in rows:
        where = f" at {frequency:.2f} GHz" if frequency != "" else ""
        print(f"{corner:8} {figure:24} {network:7} {value:9.4g} {unit:3}{where}  ({run})")
    print(f"summary: {runs_folder / 'summary.csv'}")

    for plot in PLOTS:
        for path in plot(runs, doc):
            print(f"plot: {path}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"datasheet: {error}")
