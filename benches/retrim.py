import argparse
import multiprocessing
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import nonlinear, retrim  # noqa: E402
from wralin.macrobench import SOURCE_AMPLITUDE, open_bench  # noqa: E402
from wralin.ngspice import NgspiceError  # noqa: E402

WORKERS = 4
ROUNDS = 5
# twice the two-tone bench's residual error at 4 ps
NEAR_DB = 0.1

bench = None


def start(slots):
    """One ngspice session in each worker, with its own deck and log."""
    global bench
    slot = slots.get()
    _, _, bench = open_bench(f"retrim_{slot}.sp", "Wralin retrim bench", log=f"ngspice_{slot}.log")


def a3(codes):
    return {code: row["total"][2] for code, row in bench.search(SOURCE_AMPLITUDE, codes).items()}


def two_tone(code):
    result = bench.two_tone(SOURCE_AMPLITUDE, f"code {code}", code)
    return code, {key: result[key] for key in ("imd3_dbc", "gain_db", "power_mw", "vds_margin")}


def main(workers, rounds):
    context = multiprocessing.get_context("spawn")
    slots = context.Queue()
    for slot in range(workers):
        slots.put(slot)
    with context.Pool(workers, initializer=start, initargs=(slots,)) as pool:

        # DC PICK
        # The least swept a3, as the trim search of the two-tone bench finds it.
        chunks = [list(retrim.CODES)[index::workers] for index in range(workers)]
        swept = {}
        for part in pool.map(a3, chunks):
            swept |= part
        pick = nonlinear.best_code(swept)

        # TWO-TONE SEARCH AROUND IT
        runs = {}

        def evaluate(codes):
            measured = dict(pool.map(two_tone, codes))
            runs.update(measured)
            return {code: measured[code]["imd3_dbc"] for code in codes}

        imd3 = retrim.search(evaluate, pick, workers, rounds)

    code = retrim.best(imd3)
    with open(Path(os.environ["SIGNOFF_DIR"]) / "retrim.csv", "w") as table:
        table.write("code,imd3_dbc,gain_db,power_mw,vds_margin_v\n")
        for run_code in sorted(runs):
            run = runs[run_code]
            table.write(f"{run_code},{run['imd3_dbc']:.3f},{run['gain_db']:.3f},{run['power_mw']:.3f},"
                        f"{run['vds_margin']:.4f}\n")
    for run_code in sorted(imd3):
        print(f"code {run_code}: {imd3[run_code]:.2f} dBc", file=sys.stderr)
    print(f"codes within {NEAR_DB} dB of the best: {retrim.near(imd3, NEAR_DB)}", file=sys.stderr)

    print(f"dc_pick_code = {pick}")
    print(f"imd3_dc_pick_dbc = {imd3[pick]:.4g}")
    print(f"retrim_code = {code}")
    print(f"imd3_retrim_dbc = {imd3[code]:.4g}")
    print(f"gain_retrim_db = {runs[code]['gain_db']:.4g}")
    print(f"dc_pick_loss_db = {imd3[pick] - imd3[code]:.4g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice sessions, and codes a round")
    parser.add_argument("--rounds", type=int, default=ROUNDS)
    arguments = parser.parse_args()
    try:
        main(arguments.workers, arguments.rounds)
    except (NgspiceError, ValueError) as error:
        sys.exit(f"retrim: {error}")
