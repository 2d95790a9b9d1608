import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin import second_order  # noqa: E402
from wralin.macrobench import TRANSIENT_OPTIONS, option_words  # noqa: E402
from wralin.ngspice import NgspiceError, Session  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / "second_order_filters.sp"
    deck.write_text(second_order.check_deck("Wralin second-order study, filters alone", option_words(TRANSIENT_OPTIONS)))
    session = Session(folder / "ngspice.log")
    session.command(f"source {deck}")

    # AC POINTS
    # the two bands and 900 MHz, each on its own linear grid
    failed = []
    for name, (_, (low, high)) in second_order.DESIGNS.items():
        frequency, seen = [], []
        for start, stop, points in ((low, high, 81), (second_order.FUNDAMENTAL, second_order.FUNDAMENTAL, 1), (1, 1, 1)):
            session.command(f"ac lin {points} {start:g} {stop:g}")
            frequency += list(np.real(session.vector("frequency")))
            seen += list(session.vector(f"{name}_device") / session.vector(f"{name}_net"))
        figures = second_order.check_figures(name, frequency, seen)
        print(f"{name}_stop_db = {figures['stop_db']:.4g}")
        print(f"{name}_fundamental_db = {figures['fundamental_db']:.4g}")
        print(f"{name}_fundamental_deg = {figures['fundamental_deg']:.4g}")
        print(f"{name}_dc = {abs(seen[-1]):.6g}")
        print(f"{name}_design_error = {figures['design_error']:.3g}")
        if figures["stop_db"] > second_order.STOP_DB or abs(figures["fundamental_db"]) > second_order.FUNDAMENTAL_DB:
            failed.append(name)
        if figures["design_error"] > 1e-3 or abs(abs(seen[-1]) - 1) > 1e-6:
            failed.append(name)
    if failed:
        sys.exit(f"second_order_filters: {', '.join(sorted(set(failed)))} outside the bounds")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, ValueError) as error:
        sys.exit(f"second_order_filters: {error}")
