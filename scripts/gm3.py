import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wralin import nonlinear, spicedata  # noqa: E402

FINGER_CURRENT = 50e-6     # IBIAS in the one-finger replica
TONE_AMPLITUDE = 45e-3     # gate amplitude a tone at -20 dBm into 100 ohm
# main drain x as the extracted twotone runs print it (x_v)
STAGE_DRAIN = {"tt": 0.639, "ss_cold": 0.541, "ff_hot": 0.636}
SPINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "wralin.limits.toml").read_text())
    return limits["corner"]


def run(deck, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (folder / "corner.spice").write_text(f".lib {library} {corner['process']}\n.temp {corner['temp']}\n"
                                         f".param vds={STAGE_DRAIN[corner['name']]}\n")
    (folder / ".spiceinit").write_text(SPINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
        raise RuntimeError(f"ngspice failed at {corner['name']}; see {folder / 'run.log'}")
    data = spicedata.read_wrdata(folder / "gm3.dat")
    return data["v-sweep"], data["id"]


def analyse(voltage, current):
    gm, gm1, gm2 = nonlinear.gm_derivatives(voltage, current)
    peaks = nonlinear.extrema(voltage, gm2)
    bias = float(np.interp(FINGER_CURRENT, current, voltage))
    at_bias = np.abs(voltage - bias) <= 0.3
    shifted = voltage[at_bias] - bias
    a1, a2, a3 = nonlinear.taylor_fit(shifted, current[at_bias], 2 * TONE_AMPLITUDE)
    return {**peaks, "bias": bias, "a1": a1, "a2": a2, "a3": a3, "gm2": gm2,
            "plain_imd3": nonlinear.imd3_from_taylor(a1, a3, TONE_AMPLITUDE)}


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    for name, (voltage, result) in results.items():
        axes.plot(voltage, result["gm2"] * 1e3, label=f"{name}: x1 {result['x1']:.3f} V, x2 {result['x2']:.3f} V")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlim(0.4, 1.3)
    axes.set_xlabel("VGS (V)")
    axes.set_ylabel("gm'' (mA/V$^3$)")
    axes.set_title("nfet_01v8 1.2/0.15 finger at the stage's drain (schematic, make gm3)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    deck, folder = Path(sys.argv[1]), Path(sys.argv[2])
    results = {}
    print(f"{'corner':8} {'x1 V':>7} {'x2 V':>7} {'|x1-x2|':>8} {'bias V':>7} {'a1 mS':>7} {'a2 mA/V2':>9} {'a3 mA/V3':>9} {'plain dBc':>9}")
    for corner in corners():
        voltage, current = run(deck, corner, folder / corner["name"])
        result = analyse(voltage, current)
        results[corner["name"]] = (voltage, result)
        print(f"{corner['name']:8} {result['x1']:7.3f} {result['x2']:7.3f} {result['separation']:8.3f} {result['bias']:7.3f} "
              f"{result['a1'] * 1e3:7.3f} {result['a2'] * 1e3:9.3f} {result['a3'] * 1e3:9.3f} {result['plain_imd3']:9.1f}")
    plot(results, folder / "gm3.png")
    print(f"plot: {folder / 'gm3.png'}")


if __name__ == "__main__":
    main()
