import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import figures, nonlinear, spectrum  # noqa: E402
from wralin.macrobench import RECORD, SETTLE, SOURCE_AMPLITUDE, mismatch_sample, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402

# code with the best worst-corner IMD3 in the extracted searches, held by the stretch row
FIXED_CODE = 12


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # the lines of the tones' 10 MHz grid, each read as the bench reads its products
    frequency = np.arange(860e6, 951e6, 10e6)
    amplitudes = spectrum.tone_amplitudes(result["time"], result["load"], frequency, SETTLE, SETTLE + RECORD)
    level = 10 * np.log10(np.maximum(amplitudes**2 / (2 * 50) / 1e-3, 1e-16))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.stem(frequency / 1e6, level, bottom=-140, basefmt=" ")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Output power (dBm)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"{os.environ.get('SIGNOFF_CORNER', '')}, code {result['code']}: "
                   f"IMD3 {result['imd3_dbc']:.1f} dBc, gain {result['gain_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(package):
    if package:
        folder, _, bench = open_bench("twotone_package.sp", "Wralin two-tone bench in the package", package=True)
    else:
        folder, _, bench = open_bench("twotone.sp", "Wralin two-tone bench")

    # TRIM SEARCH
    rows = bench.search(SOURCE_AMPLITUDE)
    a3 = {code: row["total"][2] for code, row in rows.items()}
    best = nonlinear.best_code(a3)
    nulls = nonlinear.null_codes(a3)
    with open(folder / "trim.csv", "w") as table:
        table.write("code,k_main,k_aux,a1,a2,a3,predicted_imd3_dbc\n")
        for code, row in rows.items():
            table.write(f"{code},{row['division']['main']:.6f},{row['division']['aux']:.6f},"
                        + ",".join(f"{value:.6g}" for value in row["total"]) + f",{row['predicted']:.2f}\n")

    # BEST CODE
    trimmed = bench.two_tone(SOURCE_AMPLITUDE, "best", best)
    plot(trimmed, folder / "spectrum.png")

    print(f"best_code = {best}")
    for null in nulls:
        print(f"null_code = {null:.3f}")
    print(f"gate_mv = {trimmed['gate_mv']:.4g}")
    print(f"vds_margin_v = {trimmed['vds_margin']:.4g}")
    print(f"x_v = {trimmed['x_v']:.4g}")
    print(f"imd3_dbc = {trimmed['imd3_dbc']:.4g}")
    print(f"gain_db = {trimmed['gain_db']:.4g}")
    print(f"power_mw = {trimmed['power_mw']:.4g}")
    print(f"predicted IMD3 at the best code {rows[best]['predicted']:.1f} dBc, a3 nulls at codes "
          + (", ".join(f"{null:.2f}" for null in nulls) or "none"), file=sys.stderr)

    # The fixed-code and bypass runs serve rows held at the corners alone.
    if mismatch_sample():
        print("mismatch sample: fixed-code and bypass runs left out", file=sys.stderr)
        return

    # FIXED CODE
    # The stretch row of one fixed code is the bare board's.
    if package:
        fixed = None
    elif best == FIXED_CODE:
        fixed = trimmed
    else:
        fixed = bench.two_tone(SOURCE_AMPLITUDE, "fixed", FIXED_CODE)

    # BYPASS AT EQUAL DELIVERED POWER
    bench.pins(best)
    wanted = bench.divisions()["delivered"]
    bench.pins(best, aux=False)
    scale = math.sqrt(wanted / bench.divisions()["delivered"])
    bypass = bench.two_tone(SOURCE_AMPLITUDE * scale, "bypass", best, aux=False)

    if fixed is not None:
        print(f"imd3_fixed_dbc = {fixed['imd3_dbc']:.4g}")
    print(f"imd3_bypass_dbc = {bypass['imd3_dbc']:.4g}")
    print(f"vds_margin_bypass_v = {bypass['vds_margin']:.4g}")
    try:
        print(f"imd3_improvement_db = {figures.improvement_db(trimmed, bypass):.4g}")
    except ValueError as error:
        print(error, file=sys.stderr)


if __name__ == "__main__":
    try:
        parser = argparse.ArgumentParser()
        parser.add_argument("--package", action="store_true", help="the macro in benches/package.spice")
        main(parser.parse_args().package)
    except (NgspiceError, ValueError) as error:
        sys.exit(f"twotone: {error}")
