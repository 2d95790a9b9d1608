import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import spicedata  # noqa: E402

PATHS = {"main": "bm", "aux": "ba", "cas": "bc"}
LEVELS = ("low", "high")
LEAST_SPAN = 0.5e-6


def path_resistance(current, bias, port):
    """Slope of the drop across one switch against the test current drawn through it."""
    slope = np.polyfit(current, bias - port, 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"drop falls or stays flat as the test current rises (slope {slope:g} ohm)")
    return slope


def judge(data):
    if "i-sweep" not in data:
        raise ValueError("no i-sweep column")
    current = data["i-sweep"]
    if abs(current[0]) > 1e-12 or np.any(np.diff(current) <= 0) or current[-1] - current[0] < LEAST_SPAN:
        raise ValueError(f"test current runs {current[0]:g} to {current[-1]:g} A, not upwards from zero "
                         f"over at least {LEAST_SPAN:g} A")

    # WORST LEVEL OF EACH PATH
    worst = {}
    for path, suffix in PATHS.items():
        values = {}
        for level in LEVELS:
            bias, port = data[f"v{suffix}_{level}"], data[f"n{suffix}_{level}"]
            values[level] = path_resistance(current, bias, port)
            print(f"{path} at {bias[0]:.3f} V: {values[level]:.1f} ohm", file=sys.stderr)
        worst[path] = max(values.values())
        print(f"ron_{path}_ohm = {worst[path]:.4g}")
    print(f"ron_max_ohm = {max(worst.values()):.4g}")

    # LEAKAGE
    # at zero test current: the supply in power-down, and what the off pull-downs draw from the
    # bias inputs with the switches on
    print(f"ipd_pa = {data['supply_off'][0] * 1e12:.4g}")
    print(f"pulldown_leak_pa = {max(data['leak_low'][0], data['leak_high'][0]) * 1e12:.4g}")


def main():
    judge(spicedata.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "gatesw_ron.dat"))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"gatesw_ron: {error!r}")
