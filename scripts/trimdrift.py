import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.records import figures  # noqa: E402

CONFIG = "benches/trimdrift.toml"
# each process corner's own supply and passives at 27, -40 and 85 C
CORNERS = {"tt": ("tt", "tt_cold", "tt_hot"),
           "ss": ("ss_room", "ss_cold", "ss_hot"),
           "ff": ("ff_room", "ff_cold", "ff_hot")}
HELD_RUNS = 3
def run(folder, bench, corner, code=None):
    """One bench at one corner through signoff: its figures and signoff's exit status.

    signoff exits 1 when a row misses, as dc_pick_loss does today, so the status is recorded and
    the figures that the caller needs decide whether the run served."""
    out = folder / f"{bench}.{corner}"
    log = folder / f"{bench}.{corner}.log"
    environment = dict(os.environ)
    if code is not None:
        environment["TRIM_CODE"] = str(code)
    with log.open("w") as handle:
        status = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--samples", "0",
                                 "--out", str(out)], stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    printed = out / "spec" / bench / corner / "command.log"
    if not printed.exists():
        raise ValueError(f"{bench} at {corner} left no output (exit {status}), see {log}")
    return dict(figures(printed.read_text(), printed)) | {"exit": status}


def require(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{where} printed no {', '.join(missing)} (exit {found.get('exit')})")
    return found


def main():
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # TRIM AT 27 C
    trims = {}
    for process, (room, _, _) in CORNERS.items():
        trims[process] = require(run(folder, "retrim", room), ("retrim_code", "imd3_retrim_dbc", "dc_pick_code"),
                                 f"retrim at {room}")

    # SAME CODE AT -40 AND 85 C
    jobs = [(process, corner) for process, corners in CORNERS.items() for corner in corners[1:]]
    with ThreadPoolExecutor(HELD_RUNS) as pool:
        held = dict(zip(jobs, pool.map(
            lambda job: require(run(folder, "held_code", job[1], int(trims[job[0]]["retrim_code"])),
                                ("imd3_dbc", "gain_db"), f"held code at {job[1]}"), jobs)))

    lines = [f"Trim drift, written by scripts/trimdrift.py from the runs under {folder}", "",
             "process  code at 27 C  IMD3 at 27 C  IMD3 at -40 C  IMD3 at 85 C  (dBc, code held)"]
    for process, (room, cold, hot) in CORNERS.items():
        trim = trims[process]
        lines.append(f"{process:7}  {trim['retrim_code']:12.0f}  {trim['imd3_retrim_dbc']:12.2f}  "
                     f"{held[(process, cold)]['imd3_dbc']:13.2f}  {held[(process, hot)]['imd3_dbc']:12.2f}")
    lines.append("")
    for process, (room, cold, hot) in CORNERS.items():
        lines.append(f"{process}: signoff exit {trims[process]['exit']:.0f} at 27 C (1 where a row misses), "
                     f"{held[(process, cold)]['exit']:.0f} at -40 C, {held[(process, hot)]['exit']:.0f} at 85 C")
    for process, (room, cold, hot) in CORNERS.items():
        lines.append(f"{process}: least swept a3 at code {trims[process]['dc_pick_code']:.0f} at 27 C; gain "
                     f"{held[(process, cold)]['gain_db']:.2f} dB at -40 C and {held[(process, hot)]['gain_db']:.2f} dB "
                     f"at 85 C with the code held")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"trimdrift: {error}")
