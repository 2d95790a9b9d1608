import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import interface, settling, spicedata  # noqa: E402

PAIRS = ((13, 17), (0, 31))
END = 9e-6
CLOCK_PERIOD = 31.25e-9
READY_BY = 2.5e-6
# (edge, level before, level after) for the step to the new code and the step back
STEPS = ((3.0e-6, (2.5e-6, 3.0e-6), (5.5e-6, 6.0e-6)),
         (6.0e-6, (5.5e-6, 6.0e-6), (8.5e-6, 9.0e-6)))
BAND = 0.02
CHARGE_WINDOW = (-0.5e-9, 5e-9)
# every pin moves both ways in this pair
CHARGE_PAIR = (0, 31)


def judge(pair, data, vdd):
    time = data["time"]
    if time[-1] < END:
        raise ValueError(f"codes {pair}: data end at {time[-1]:g} s, before {END:g} s")
    half = vdd / 2
    if not interface.held(time, data["ready"], half, READY_BY, END):
        print("ready_held = 0")
        raise ValueError(f"codes {pair}: READY was not high from {READY_BY:g} s to the end")
    print("ready_held = 1")
    times, iq = settling.running_mean(time, data["supply"], CLOCK_PERIOD)
    dvgs = data["xdut.vbm"] - data["xdut.vba"]

    for (edge, before, after), (start, stop) in zip(STEPS, (pair, pair[::-1])):
        name = f"{start}_{stop}"
        gate = interface.step_settling(time, data["xdut.xcore.ga"], edge, before, after, BAND)
        current = interface.level_settling(times, iq, edge, after, BAND)
        main_before = settling.window_mean(time, data["xdut.xcore.gm"], *before)
        main = abs(settling.window_mean(time, data["xdut.xcore.gm"], *after) - main_before)
        _, main_trace = settling.window(time, data["xdut.xcore.gm"], edge, after[1])
        dvgs_step = settling.window_mean(time, dvgs, *after) - settling.window_mean(time, dvgs, *before)
        print(f"gate_settle_{name}_us = {gate['settle'] * 1e6:.4g}")
        print(f"iq_settle_{name}_us = {current['settle'] * 1e6:.4g}")
        print(f"gate_step_{name}_mv = {abs(gate['step']) * 1e3:.4g}")
        print(f"dvgs_step_{name}_mv = {abs(dvgs_step) * 1e3:.4g}")
        print(f"main_step_{name}_mv = {main * 1e3:.4g}")
        print(f"main_peak_{name}_mv = {abs(main_trace - main_before).max() * 1e3:.4g}")
        print(f"iq_{name}_ma = {current['final'] * 1e3:.4g}")
        print(f"codes {start} to {stop}: aux gate {gate['initial']:.4f} to {gate['final']:.4f} V, "
              f"dVGS step {dvgs_step * 1e3:+.2f} mV", file=sys.stderr)

    # CHARGE INTO THE TRIM PINS
    if pair != CHARGE_PAIR:
        return
    for bit in range(5):
        pin, current = data[f"t{bit}"], data[f"vst{bit}#branch"]
        for (edge, _, _), direction in zip(STEPS, ("rise", "fall")):
            capacitance = interface.ramp_capacitance(time, current, pin, edge + CHARGE_WINDOW[0], edge + CHARGE_WINDOW[1])
            print(f"cap_t{bit}_{direction}_ff = {capacitance * 1e15:.4g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for pair in PAIRS:
        judge(pair, spicedata.read_wrdata(folder / f"trim_{pair[0]}_{pair[1]}.dat"), vdd)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"trim_step: {error}")
