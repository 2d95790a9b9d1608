import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def statuses(folder):
    runs = []
    for line in (folder / "status.txt").read_text().splitlines():
        name, _, status = line.partition(": exit ")
        if not status.strip().isdigit() or len(name.split()) != 2:
            raise ValueError(f"status.txt: unreadable line {line!r}")
        runs.append((*name.split(), int(status)))
    if not runs:
        raise ValueError("status.txt lists no runs")
    return runs


def figures(path):
    """Every `name = number` line of a post script's log, in order, refused if a value is no number."""
    found = []
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        found.append((match.group(1), value))
    if not found:
        raise ValueError(f"{path}: no figures")
    return found


def main():
    folder = Path(sys.argv[1])
    runs = statuses(folder)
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
        lines += [f"  {name} = {value:.6g}" for name, value in figures(log)]
    print("\n".join(lines))
    failed = [f"{bench}.{corner}" for bench, corner, status in runs if status != 0]
    if failed:
        sys.exit(f"failed runs: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"interface record: {error}")
