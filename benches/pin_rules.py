import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import interface, spicedata  # noqa: E402

EN_RISE = 100e-9
LIN_FALL, LIN_RISE = 2.5e-6, 2.8e-6
CLOCK_STOP, CLOCK_START = 4.5e-6, 5.5e-6
RST_FALL, RST_RISE = 5.0e-6, 5.01e-6
DIP_START = 1998e-9
DIP_WIDTHS_PS = (50, 100, 150, 200, 300, 500, 1000, 2000)
WAKE_EDGES = {"bias_en": 2, "cas_en": 18, "ready": 50}
OUTPUTS = ("bias_en", "cas_en", "aux_en", "ready")


def wake_edges(time, data, clock, start, half, what):
    for name, count in WAKE_EDGES.items():
        rise = interface.first_crossing(time, data[name], half, start)
        if rise is None:
            raise ValueError(f"{what}: {name.upper()} never rose")
        counted = interface.edges_between(clock, start, rise)
        if counted != count:
            raise ValueError(f"{what}: {name.upper()} rose {counted} CLK edges after, not {count}")
    return rise


def rules(data, half):
    time = data["time"]
    clock = interface.crossings(time, data["clk"], half)
    wake_edges(time, data, clock, EN_RISE, half, "wake")

    # LIN_EN WHILE ACTIVE
    for name, at, rising in (("fall", LIN_FALL, False), ("rise", LIN_RISE, True)):
        pin = interface.first_crossing(time, data["lin_en"], half, at, rising)
        aux = interface.first_crossing(time, data["aux_en"], half, at, rising)
        if pin is None or aux is None:
            raise ValueError(f"LIN_EN {name}: LIN_EN or AUX_EN did not move")
        print(f"aux_{name}_edges = {interface.edges_between(clock, pin, aux)}")
        print(f"aux_{name}_ns = {(aux - pin) * 1e9:.4g}")

    # CLK STOPPED WHILE ACTIVE
    held = all(interface.held(time, data[name], half, CLOCK_STOP, RST_FALL) for name in OUTPUTS)
    print(f"held_clk_stopped = {int(held)}")

    # RST_N WITH CLK STOPPED
    pin = interface.first_crossing(time, data["rst_n"], half, RST_FALL - 1e-9, rising=False)
    clears = [interface.first_crossing(time, data[name], half, RST_FALL - 1e-9, rising=False) for name in OUTPUTS]
    if pin is None or None in clears:
        raise ValueError("RST_N low with CLK stopped left an output high")
    print(f"rst_clear_ns = {(max(clears) - pin) * 1e9:.4g}")
    low = all(interface.held(time, data[name], half, RST_RISE + 5e-9, CLOCK_START, high=False) for name in OUTPUTS)
    print(f"low_until_clk = {int(low)}")
    ready = wake_edges(time, data, clock, CLOCK_START, half, "restart")
    print(f"restart_ready_us = {(ready - CLOCK_START) * 1e6:.4g}")


def dips(folder, half):
    outcomes = {}
    for width in DIP_WIDTHS_PS:
        data = spicedata.read_wrdata(folder / f"dip_{width}.dat")
        time = data["time"]
        clock = interface.crossings(time, data["clk"], half)
        start = interface.first_crossing(time, data["en"], half, DIP_START - 1e-9, rising=False)
        end = interface.first_crossing(time, data["en"], half, DIP_START - 1e-9)
        if start is None or end is None:
            raise ValueError(f"dip of {width} ps: EN shows no dip")
        outputs = {name: data[name] for name in ("bias_en", "cas_en", "aux_en", "ready")}
        outcomes[width] = interface.dip_outcome(time, clock, outputs, half, start, end, WAKE_EDGES)
        print(f"dip {width} ps: EN low {(end - start) * 1e12:.0f} ps at the pin, {outcomes[width]}", file=sys.stderr)
    result = interface.restart_threshold(outcomes)
    print(f"dip_restart_ps = {result['restart']}")
    print(f"dip_ignored_ps = {result['ignored'] if result['ignored'] is not None else 0}")
    print(f"dip_partial = {len(result['partial'])}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_VDD"]) / 2
    rules(spicedata.read_wrdata(folder / "rules.dat"), half)
    dips(folder, half)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"pin_rules: {error}")
