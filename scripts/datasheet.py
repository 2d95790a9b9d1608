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

FIGURE_SIZE = (600 / 90, 400 / 90)
DPI = 90
COLOURS = {"code0": "tab:red", "code16": "tab:orange", "code31": "tab:blue", "bypass": "tab:grey"}


@dataclass
class Run:
    bench: str
    corner: str
    folder: Path      # the signoff --out folder
    source: str

    @property
    def name(self):
        return f"{self.bench}.{self.corner}"

    @property
    def data(self):
        return self.folder / "spec" / self.bench / self.corner

    def caption(self):
        return f"{self.corner}, {self.source}, run {self.name} (make datasheet)"


# RUNS
def source(data):
    cells = data / "cells.spice"
    text = cells.read_text()
    if "* wralin_core, extracted" in text:
        return "extracted core layout"
    if ".subckt wralin_core " in text:
        return "schematic"
    raise ValueError(f"{cells}: no wralin_core in the run's cells")


def find_run(runs, bench, corner):
    folder = runs / f"{bench}.{corner}"
    data = folder / "spec" / bench / corner
    if not data.is_dir():
        raise FileNotFoundError(f"{data}: no {bench} run at {corner}")
    return Run(bench, corner, folder, source(data))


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


def save(figure, run, path):
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.01, run.caption(), fontsize=6, color="dimgrey")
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


PLOTS = [plot_sparameters, plot_stability, plot_wake]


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
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py RUNS DOC")
    runs_folder, doc = Path(sys.argv[1]), Path(sys.argv[2])
    runs = {
        "sparam": {corner: find_run(runs_folder, "sparam", corner) for corner in CORNERS},
        "wake": {"tt": find_run(runs_folder, "wake", "tt")},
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
