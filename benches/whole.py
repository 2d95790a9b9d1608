import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import figures, spectrum, spicedata  # noqa: E402

TONE = 900e6
SOURCE_AMPLITUDE = 63.25e-3
WINDOW = (2.0e-6, 2.1e-6)
EN_RISE = 200e-9


def main():
    data = spicedata.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "whole.dat")
    ready = figures.rise_time(data["time"], data["ready"], float(os.environ["SIGNOFF_VDD"]) / 2)
    if ready is None:
        sys.exit("whole: READY never rose")
    if ready > WINDOW[0]:
        sys.exit(f"whole: READY rose at {ready * 1e6:.3f} us, after the gain window opens")
    amplitude = spectrum.tone_amplitudes(data["time"], data["load"], [TONE], *WINDOW)[0]
    print(f"ready_us = {(ready - EN_RISE) * 1e6:.4g}")
    print(f"gain_db = {figures.gain_db(amplitude, SOURCE_AMPLITUDE):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"whole: {error}")
