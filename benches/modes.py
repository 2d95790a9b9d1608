import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import interface, settling, spicedata  # noqa: E402

CODES = (0, 31)
END = 11.5e-6
CLOCK_PERIOD = 31.25e-9

# TIMELINE
# windows of whole clock periods, each ending where the deck moves a pin
OFF_RUNNING = (1.0e-6, 2.0e-6)
OFF_STOPPED = (2.5e-6, 3.5e-6)
EN_RISE, CLOCK_START = 3.6e-6, 4.0e-6
ACTIVE = (6.5e-6, 7.5e-6)
LIN_FALL = 7.5e-6
BYPASS = (8.5e-6, 9.5e-6)
ACTIVE_STOPPED = (10.0e-6, 11.0e-6)
EN_FALL = 11.0e-6
STEP_END = 4 * CLOCK_PERIOD

# A window's Iq may move by this much; power-down is spiky, so its own share is looser.
ACTIVE_DRIFT, OFF_DRIFT = 0.005, 0.1
WAKE_EDGES = {"bias_en": 2, "cas_en": 18, "ready": 50}


def level(times, iq, window, fraction, what):
    try:
        return settling.final_level(times, iq, *window, fraction)
    except ValueError as error:
        raise ValueError(f"{what}: {error}") from None


def judge(code, data, vdd):
    time = data["time"]
    if time[-1] < END:
        raise ValueError(f"code {code}: data end at {time[-1]:g} s, before {END:g} s")
    half = vdd / 2
    times, iq = settling.running_mean(time, data["supply"], CLOCK_PERIOD)
    clock = interface.crossings(time, data["clk"], half)

    # POWER-DOWN
    off_running = level(times, iq, OFF_RUNNING, OFF_DRIFT, "power-down with CLK running")
    off_stopped = level(times, iq, OFF_STOPPED, OFF_DRIFT, "power-down with CLK stopped")

    # WAKE
    # EN rises with CLK stopped, so nothing may move until CLK runs again.
    if not interface.held(time, data["bias_en"], half, EN_RISE + 10e-9, CLOCK_START, high=False):
        raise ValueError(f"code {code}: BIAS_EN rose with CLK stopped")
    rises = {}
    for name, edges in WAKE_EDGES.items():
        rises[name] = interface.first_crossing(time, data[name], half, EN_RISE)
        if rises[name] is None:
            raise ValueError(f"code {code}: {name.upper()} never rose")
        counted = interface.edges_between(clock, EN_RISE, rises[name])
        if counted != edges:
            raise ValueError(f"code {code}: {name.upper()} rose after {counted} CLK edges, not {edges}")
    aux_rise = interface.first_crossing(time, data["aux_en"], half, EN_RISE)
    if aux_rise is None or abs(aux_rise - rises["bias_en"]) > 2e-9:
        raise ValueError(f"code {code}: AUX_EN did not rise with BIAS_EN")
    bias_step = settling.window_mean(time, data["supply"], rises["bias_en"], rises["cas_en"])
    bias_step_end = settling.window_mean(time, data["supply"], rises["cas_en"] - STEP_END, rises["cas_en"])

    # ACTIVE
    active = level(times, iq, ACTIVE, ACTIVE_DRIFT, "active")
    aux_fall = interface.first_crossing(time, data["aux_en"], half, LIN_FALL, rising=False)
    lin_fall = interface.first_crossing(time, data["lin_en"], half, LIN_FALL, rising=False)
    if aux_fall is None or lin_fall is None:
        raise ValueError(f"code {code}: LIN_EN or AUX_EN did not fall")
    aux_edges = interface.edges_between(clock, lin_fall, aux_fall)
    bypass = level(times, iq, BYPASS, ACTIVE_DRIFT, "active with LIN_EN low")
    stopped = level(times, iq, ACTIVE_STOPPED, ACTIVE_DRIFT, "active with CLK stopped")
    ready_held = interface.held(time, data["ready"], half, rises["ready"] + 1e-9, EN_FALL)

    # POWER-DOWN WITH CLK STOPPED
    en_fall = interface.first_crossing(time, data["en"], half, EN_FALL - 1e-9, rising=False)
    # AUX_EN is already low since LIN_EN fell
    clears = [interface.first_crossing(time, data[name], half, EN_FALL - 1e-9, rising=False)
              for name in ("bias_en", "cas_en", "ready")]
    if en_fall is None or None in clears:
        raise ValueError(f"code {code}: EN low with CLK stopped left an output high")

    # (name, unit, value), printed with the code before the unit
    figures = (
        ("ipd_clk", "ua", off_running * 1e6),
        ("ipd_stopped", "ua", off_stopped * 1e6),
        ("bias_step", "ma", bias_step * 1e3),
        ("bias_step_end", "ma", bias_step_end * 1e3),
        ("iq", "ma", active * 1e3),
        ("iq_bypass", "ma", bypass * 1e3),
        ("iq_clk_stopped", "ma", stopped * 1e3),
        ("clock_share", "ua", abs(bypass - stopped) * 1e6),
        ("wake_bias", "us", (rises["bias_en"] - EN_RISE) * 1e6),
        ("ready_after_clk", "us", (rises["ready"] - CLOCK_START) * 1e6),
        ("aux_edges", "", aux_edges),
        ("aux_delay", "ns", (aux_fall - lin_fall) * 1e9),
        ("ready_held", "", int(ready_held)),
        ("clear", "ns", (max(clears) - en_fall) * 1e9),
    )
    for name, unit, value in figures:
        print(f"{name}_code{code}{'_' + unit if unit else ''} = {value:.4g}")
    print(f"code {code}: BIAS_EN {rises['bias_en'] * 1e6:.4f} us, CAS_EN {rises['cas_en'] * 1e6:.4f} us, "
          f"READY {rises['ready'] * 1e6:.4f} us", file=sys.stderr)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for code in CODES:
        judge(code, spicedata.read_wrdata(folder / f"modes_code{code}.dat"), vdd)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"modes: {error}")
