import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import largesignal  # noqa: E402
from wralin.macrobench import F1, RECORD, SETTLE, STEP, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402
from wralin.stagemodel import source_amplitude  # noqa: E402

CODE = 17   # the two-tone bench's pick at tt
POWERS = (-20, 0)   # dBm available, one tone
LINES = {"f1": F1, "2f1": 2 * F1, "3f1": 3 * F1}


def main():
    folder, _, bench = open_bench("harmonic_step.sp", "Wralin harmonics at two time steps")

    # The same single-tone run at the bench step and at half of it.
    with open(folder / "harmonic_step.csv", "w") as table:
        table.write("power_dbm,step_s,gain_db,supply_ma," + ",".join(f"{name}_dbm" for name in LINES) + "\n")
        for power in POWERS:
            levels = {}
            for step in (STEP, STEP / 2):
                result = bench.single_tone(source_amplitude(power), CODE, step)
                levels[step] = largesignal.tone_levels(result["time"], result["load"], LINES, "f1",
                                                       SETTLE, SETTLE + RECORD)
                table.write(f"{power},{step:g},{result['gain_db']:.4f},{result['supply_ma']:.4f},"
                            + ",".join(f"{levels[step][name]['dbm']:.4f}" for name in LINES) + "\n")
                table.flush()
            for name in LINES:
                moved = levels[STEP][name]["dbm"] - levels[STEP / 2][name]["dbm"]
                print(f"step_{name}_{abs(power)}_db = {abs(moved):.3g}")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"harmonic_step: {error}")
