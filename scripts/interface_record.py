import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wralin.records import figures, statuses  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    runs = [(bench, corner, status) for (bench, corner), status in statuses(folder).items()]
    commit = (folder / "commit.txt").read_text().strip()
    if not commit:
        raise ValueError("commit.txt is empty")
    lines = [f"Interface record, written by scripts/interface_record.py from the runs under {folder} at {commit}", ""]
    lines += [f"run {bench}.{corner}: exit {status}" for bench, corner, status in runs]
    for bench, corner, status in runs:
        if status != 0:
            continue
        lines += ["", f"{bench}.{corner}"]
        log = folder / f"{bench}.{corner}" / "spec" / bench / corner / "post.log"
        lines += [f"  {name} = {value:.6g}" for name, value in figures(log.read_text(), log)]
    print("\n".join(lines))
    failed = [f"{bench}.{corner}" for bench, corner, status in runs if status != 0]
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"interface record: {error}")
