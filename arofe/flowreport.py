# Flow timing and routing figures

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arofe import note, print_figure, run

ROUTE_METRIC = "detailedroute__route__drc_errors"
TIME_UNIT = re.compile(r"^\s*time\s+1(\w+)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
GROUP = re.compile(r"^Path Group:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


@dataclass
class TimingPath:
    corner: str
    delay: str
    group: str
    slack: float


def read_text(path, what):
    """Return a report's text, refusing a missing or empty file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: the {what} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ValueError(f"{path}: the {what} is empty")
    return text


def parse_path(lines, where):
    """Read the corner, delay type, group and slack of one path of report_checks."""
    found = {}
    for line in lines:
        for key, pattern in (("delay", PATH_TYPE), ("corner", CORNER), ("group", GROUP), ("slack", SLACK)):
            match = pattern.match(line)
            if match:
                if key in found:
                    raise ValueError(f"{where}: a path holds two '{key}' lines")
                found[key] = match.groups()
    missing = {"delay", "corner", "group", "slack"} - found.keys()
    if missing:
        raise ValueError(f"{where}: a path has no {', '.join(sorted(missing))} line")

    # check the slack against its verdict
    text, verdict = found["slack"]
    try:
        slack = float(text)
    except ValueError:
        raise ValueError(f"{where}: slack '{text}' is not a number") from None
    if (verdict == "MET") != (slack >= 0):
        raise ValueError(f"{where}: slack {text} does not agree with '{verdict}'")

    delay = found["delay"][0]
    if delay not in ("max", "min"):
        raise ValueError(f"{where}: path type '{delay}' is neither max nor min")
    return TimingPath(found["corner"][0], delay, found["group"][0], slack)


def timing_paths(text, where="timing report"):
    """Return every path of a report that starts with report_units, in nanoseconds."""
    units = [match.group(1) for match in map(TIME_UNIT.match, text.splitlines()) if match]
    if units != ["ns"]:
        raise ValueError(f"{where}: expected one 'time 1ns' unit line, found {units or 'none'}")
    if re.search(r"(?m)^No paths found", text):
        raise ValueError(f"{where}: a report found no paths")

    # cut the report at every start point
    blocks = re.split(r"(?m)^(?=Startpoint:)", text)[1:]
    if not blocks:
        raise ValueError(f"{where}: no path found")
    return [parse_path(block.splitlines(), where) for block in blocks]


def worst_slacks(paths, corners, where="timing report"):
    """Return the worst setup and hold slacks over the corners, each of which needs both."""
    unknown = sorted({path.corner for path in paths} - set(corners))
    if unknown:
        raise ValueError(f"{where}: corner {', '.join(unknown)} was not asked for")
    worst = {}
    for corner in corners:
        for delay in ("max", "min"):
            slacks = [path.slack for path in paths if path.corner == corner and path.delay == delay]
            if not slacks:
                raise ValueError(f"{where}: no {delay} path at corner {corner}")
            worst[corner, delay] = min(slacks)
    setup = min(worst[corner, "max"] for corner in corners)
    hold = min(worst[corner, "min"] for corner in corners)
    return setup, hold, worst


def route_violations(text, where="route metrics"):
    """Return the detailed router's final violation count from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{where}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ValueError(f"{where}: no '{ROUTE_METRIC}'")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{where}: '{ROUTE_METRIC}' is {count!r}, not a count")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.flowreport",
                                     description="Worst slacks and routing violations of a finished flow.")
    parser.add_argument("timing", help="report_checks paths of every corner, after report_units")
    parser.add_argument("route", help="metrics of the detailed route stage (JSON)")
    parser.add_argument("--corners", nargs="+", required=True, help="corners that must be in the report")
    args = parser.parse_args(argv)

    # read the timing paths
    paths = timing_paths(read_text(args.timing, "timing report"), args.timing)
    setup, hold, worst = worst_slacks(paths, args.corners, args.timing)
    for (corner, delay), slack in worst.items():
        note(f"{'setup' if delay == 'max' else 'hold'} at {corner}: slack {slack:.3f} ns")

    # read the routing count
    violations = route_violations(read_text(args.route, "route metrics"), args.route)

    print_figure("setup_slack_ns", setup)
    print_figure("hold_slack_ns", hold)
    print(f"route_violations = {violations}", flush=True)


if __name__ == "__main__":
    sys.exit(run("arofe.flowreport", main))
