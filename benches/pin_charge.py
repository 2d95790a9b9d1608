import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import interface, spicedata  # noqa: E402

# (pin, zero-volt source, rising ramp, falling ramp), each ramp 0.2 ns long
RAMPS = (("clk", "vsclk", 10e-9, 30e-9),
         ("en", "vsen", 50e-9, 70e-9),
         ("rst_n", "vsrst", 110e-9, 90e-9),
         ("lin_en", "vslin", 130e-9, 150e-9))
WINDOW = (-0.5e-9, 5e-9)


def main():
    data = spicedata.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "charge.dat")
    time = data["time"]
    for pin, source, rise, fall in RAMPS:
        for direction, at in (("rise", rise), ("fall", fall)):
            capacitance = interface.ramp_capacitance(time, data[f"{source}#branch"], data[pin],
                                                     at + WINDOW[0], at + WINDOW[1])
            print(f"cap_{pin}_{direction}_ff = {capacitance * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"pin_charge: {error}")
