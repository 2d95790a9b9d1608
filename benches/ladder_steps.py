import os
import re
import sys
from pathlib import Path

CODES = 32
ITRIM = 50e-6
LINE = re.compile(r"^\s*\w+\.(code|resistance)\s*=\s*(\S+)\s*$")


def read_ladder(path):
    """Resistance by code from the deck's list, where each code line comes before its resistance."""
    resistance = {}
    code = None
    for line in Path(path).read_text().splitlines()[1:]:
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unread line in {path}: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name == "code":
            if code is not None:
                raise ValueError(f"code {code} has no resistance")
            code = round(value)
            if code in resistance:
                raise ValueError(f"code {code} appears twice")
        else:
            if code is None:
                raise ValueError("a resistance comes before its code")
            resistance[code] = value
            code = None
    missing = sorted(set(range(CODES)) - set(resistance))
    if code is not None or missing:
        raise ValueError(f"codes without a resistance: {missing or [code]}")
    extra = sorted(set(resistance) - set(range(CODES)))
    if extra:
        raise ValueError(f"codes out of range: {extra}")
    return [resistance[c] for c in range(CODES)]


def steps(resistance):
    """Figures of a ladder from its resistance at every code. A step that falls or stands still
    is at least 100 % off the mean, and a ladder whose span falls is refused."""
    if any(value != value or abs(value) == float("inf") for value in resistance):
        raise ValueError("a resistance is not a number")
    span = resistance[-1] - resistance[0]
    if span <= 0:
        raise ValueError(f"the ladder does not rise from code 0 to code {len(resistance) - 1}: span {span:g} ohm")
    mean = span / (len(resistance) - 1)
    deltas = [b - a for a, b in zip(resistance, resistance[1:])]
    errors = [abs(delta / mean - 1) * 100 for delta in deltas]
    worst = max(range(len(errors)), key=lambda k: errors[k])
    return {
        "step_error_pct": errors[worst],
        "worst_step": worst,
        "step_mean_ohm": mean,
        "step_mv": mean * ITRIM * 1e3,
        "offset_ohm": resistance[0],
        "span_ohm": span,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = steps(read_ladder(folder / "ladder_steps.txt"))
    except (OSError, ValueError) as error:
        sys.exit(f"ladder_steps: {error}")
    print(f"step_error_pct = {figures['step_error_pct']:.4g}")
    print(f"step_mean_ohm = {figures['step_mean_ohm']:.5g}")
    print(f"step_mv = {figures['step_mv']:.4g}")
    print(f"offset_ohm = {figures['offset_ohm']:.5g}")
    print(f"span_ohm = {figures['span_ohm']:.5g}")
    k = figures["worst_step"]
    print(f"worst step: code {k} to {k + 1}", file=sys.stderr)


if __name__ == "__main__":
    main()
