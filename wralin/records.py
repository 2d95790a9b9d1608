import re

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def statuses(folder):
    """Exit status of every run that a study's status.txt lists, by (bench, corner), in its order."""
    runs = {}
    for line in (folder / "status.txt").read_text().splitlines():
        name, _, status = line.partition(": exit ")
        if not status.strip().isdigit() or len(name.split()) != 2:
            raise ValueError(f"status.txt: unreadable line {line!r}")
        runs[tuple(name.split())] = int(status)
    if not runs:
        raise ValueError("status.txt lists no runs")
    return runs


def figures(text, where):
    """Every 'name = number' line a bench printed, in order; a value that is no number is refused."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match is None:
            continue
        try:
            found.append((match.group(1), float(match.group(2))))
        except ValueError:
            raise ValueError(f"{where}: {match.group(1)} is not a number ({match.group(2)!r})") from None
    if not found:
        raise ValueError(f"{where}: no figures")
    return found
