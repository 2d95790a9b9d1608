import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.macrobench import SOURCE_AMPLITUDE, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402


def held_code():
    """The trim code that TRIM_CODE holds, from 0 to 31."""
    text = os.environ.get("TRIM_CODE", "")
    if not text.strip().isdigit() or not 0 <= int(text) <= 31:
        raise ValueError(f"TRIM_CODE must be a code from 0 to 31, not {text!r}")
    return int(text)


def main():
    code = held_code()
    _, _, bench = open_bench("held_code.sp", "Wralin two-tone bench at a held trim code")
    result = bench.two_tone(SOURCE_AMPLITUDE, "held", code)
    print(f"held_code = {code}")
    print(f"imd3_dbc = {result['imd3_dbc']:.4g}")
    print(f"gain_db = {result['gain_db']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"held_code: {error}")
