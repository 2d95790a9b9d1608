import math
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "scripts" / "seq_flow.sh"
TIMING = ROOT / "benches" / "logic_flow.tcl"
SDC = ROOT / "flow" / "wralin_seq" / "constraint.sdc"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# REPORT PARSING

def last_count(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log, report):
    """Violations left by the detailed router, from its log and its DRC report, which must agree."""
    logged = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "detailed-route violation count")
    markers = 0
    for line in report.splitlines():
        if re.match(r"\s*violation type:", line):
            markers += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox = |congestion information:)", line):
            raise ReportError(f"unread line in the detailed-route DRC report: {line.strip()!r}")
    if markers != logged:
        raise ReportError(f"the router logged {logged} violations and its DRC report holds {markers}")
    return logged


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    return last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "antenna check")


def drc_markers(lyrdb):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"the KLayout DRC report is not XML: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the KLayout DRC report has no item list")
    return len(items.findall("item"))


def count_violations(route_log, route_report, lyrdb):
    return route_violations(route_log, route_report) + antenna_violations(route_log) + drc_markers(lyrdb)


def worst_slack(log):
    """The worse of the setup and hold slack (ns) printed by the timing script."""
    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{name} is printed {len(found)} times, not once")
        if not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"{name} is {found[0]!r}, not a number")
        value = float(found[0])
        # An endpoint with no constrained path reads as a huge slack.
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{name} is {found[0]}, so no path was timed")
        slacks.append(value)
    return min(slacks)


# FLOW

def require(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path


def read(path):
    return require(path).read_text()


def flow_variables(names):
    result = subprocess.run([str(FLOW)] + [f"print-{name}" for name in names],
                            capture_output=True, text=True, cwd=ROOT)
    if result.returncode != 0:
        raise ReportError(f"the flow's variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(folder):
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run([str(FLOW)], stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise ReportError(f"the flow failed with exit code {result.returncode}, see {folder / 'flow.log'}")
    return time.monotonic() - start


def time_corner(folder, corner, liberty, results):
    environment = dict(os.environ, LIBERTY=str(require(Path(liberty))), SDC=str(SDC),
                       ODB=str(require(results / "6_final.odb")),
                       SPEF=str(require(results / "6_final.spef")))
    log_path = folder / f"timing_{corner}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
                                stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    if result.returncode != 0:
        raise ReportError(f"timing at the {corner} corner failed, see {log_path}")
    return worst_slack(read(log_path))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("logic_flow: SIGNOFF_DIR is not set")
    try:
        seconds = run_flow(folder)
        paths = flow_variables(["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "CORNERS",
                                "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        if paths["CORNERS"].split() != ["slow", "fast"]:
            raise ReportError(f"the flow's corners are {paths['CORNERS']}, not slow and fast")
        results, reports, logs = (Path(paths[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

        violations = count_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"),
                                      read(reports / "6_drc.lyrdb"))

        slacks = {}
        for corner in ("slow", "fast"):
            libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise ReportError(f"the {corner} corner has {len(libraries)} Liberty files, not one")
            slacks[corner] = time_corner(folder, corner, libraries[0], results)
    except ReportError as error:
        sys.exit(f"logic_flow: {error}")

    print(f"flow run took {seconds:.0f} s", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    main()
