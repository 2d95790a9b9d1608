import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import settling, spicedata  # noqa: E402

CODES = (0, 31)
RISE, FALL, END = 200e-9, 4.2e-6, 6.2e-6
CLOCK_PERIOD = 31.25e-9
ACTIVE = (3.2e-6, 4.2e-6)
OFF = (5.2e-6, 6.2e-6)
DRIFT_FRACTION = 0.005
# 240 x IBIAS in the main device, with the auxiliary device and the bias branches
IQ_DESIGN = 14e-3


def judge(code, data, vdd):
    time, supply, ready = data["time"], data["supply"], data["ready"]
    if time[-1] < END:
        raise ValueError(f"code {code}: data end at {time[-1]:g} s, before {END:g} s")
    rose = np.any((time > RISE) & (time < FALL) & (ready > vdd / 2))
    active = settling.window_mean(time, supply, *ACTIVE)
    off = settling.window_mean(time, supply, *OFF)
    print(f"iq_ma = {active * 1e3:.4g}")
    print(f"ipd_ua = {off * 1e6:.4g}")
    if not rose:
        sys.exit(f"wake: code {code}: READY never rose, so settling is not measured")
    if abs(active - IQ_DESIGN) > 0.3 * IQ_DESIGN:
        sys.exit(f"wake: code {code}: Iq of {active * 1e3:.3g} mA is not within 30% of {IQ_DESIGN * 1e3:g} mA, so settling is not measured")

    # Iq is the supply current averaged over one CLK period, so the logic's edge spikes drop out.
    times, iq = settling.running_mean(time, supply, CLOCK_PERIOD)

    # FINAL IQ CHECK
    # A trace still moving when EN falls would put the band's centre, and every time measured
    # against it, in the wrong place, so such a run is refused rather than judged.
    try:
        settling.final_level(times, iq, *ACTIVE, DRIFT_FRACTION)
    except ValueError as error:
        sys.exit(f"wake: code {code}: Iq in the last microsecond before EN falls {error}")
    moved = settling.drift(times, iq, *ACTIVE)

    result = settling.wake_settling(times, iq, RISE, FALL, ACTIVE, OFF)
    print(f"settle_us = {result['settle'] * 1e6:.4g}")
    print(f"code {code}: rise {result['rise'] * 1e6:.3f} us, fall {result['fall'] * 1e6:.3f} us, "
          f"drift {100 * moved / abs(active):.3f}%", file=sys.stderr)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for code in CODES:
        judge(code, spicedata.read_wrdata(folder / f"wake_code{code}.dat"), vdd)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"wake: {error}")
