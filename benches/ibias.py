import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import interface, spicedata  # noqa: E402

NOMINAL = 50e-6
LISTED = (40e-6, 45e-6, 55e-6, 60e-6)
FREQUENCIES = (1e6, 10e6, 100e6)


def at(currents, values, current):
    index = np.flatnonzero(np.isclose(currents, current, rtol=0, atol=1e-9))
    if index.size != 1:
        raise ValueError(f"the sweep has no single point at {current * 1e6:g} uA")
    return float(values[index[0]])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    sweep = spicedata.read_wrdata(folder / "ibias_sweep.dat")
    currents = sweep["i-sweep"]
    if currents[0] > LISTED[0] or currents[-1] < LISTED[-1]:
        raise ValueError(f"the sweep covers {currents[0]:g} to {currents[-1]:g} A only")

    # PIN AT 50 UA
    pin = at(currents, sweep["ibias"], NOMINAL)
    slope = np.gradient(sweep["ibias"], currents)
    print(f"pin_v = {pin:.4g}")
    print(f"pin_slope_kohm = {at(currents, slope, NOMINAL) / 1e3:.4g}")

    # TRACKING
    stage = interface.tracking(currents, sweep["stage"], NOMINAL)
    dvgs = interface.tracking(currents, sweep["dvgs"], NOMINAL)
    print(f"iq_ma = {at(currents, sweep['stage'], NOMINAL) * 1e3:.4g}")
    print(f"dvgs_mv = {at(currents, sweep['dvgs'], NOMINAL) * 1e3:.4g}")
    # everything but the stage, IBIAS itself included
    print(f"bias_ma = {at(currents, sweep['supply'] - sweep['stage'], NOMINAL) * 1e3:.4g}")
    for current in LISTED:
        label = f"{current * 1e6:.0f}"
        print(f"iq_ratio_{label} = {at(currents, stage['ratios'], current):.4g}")
        print(f"dvgs_ratio_{label} = {at(currents, dvgs['ratios'], current):.4g}")
    print(f"iq_slope = {stage['slope']:.4g}")
    print(f"dvgs_slope = {dvgs['slope']:.4g}")

    # PIN ADMITTANCE
    # 1 A of AC current into the pin, so its voltage is the pin's impedance
    ac = spicedata.read_wrdata(folder / "ibias_ac.dat")
    for frequency in FREQUENCIES:
        index = np.flatnonzero(np.isclose(ac["frequency"].real, frequency, rtol=1e-6))
        if index.size != 1:
            raise ValueError(f"the AC run has no single point at {frequency:g} Hz")
        port = interface.admittance(frequency, complex(ac["ibias"][index[0]]), 1.0)
        label = f"{frequency / 1e6:.0f}mhz"
        print(f"pin_pf_{label} = {port['capacitance'] * 1e12:.4g}")
        print(f"pin_kohm_{label} = {port['resistance'] / 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"ibias: {error}")
