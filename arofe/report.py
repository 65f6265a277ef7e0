# Table of bench figures at chosen frequencies

import argparse
import re
import sys
from pathlib import Path

from arofe import run

AT = re.compile(r"^at (\S+) MHz\s*$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures_by_frequency(text):
    """Map (figure, MHz) to value from lines 'at F MHz' followed by 'name = value'."""
    table = {}
    frequency = None
    for line in text.splitlines():
        at = AT.match(line)
        if at:
            frequency = float(at.group(1))
            continue
        figure = FIGURE.match(line)
        if figure and frequency is not None:
            table[(figure.group(1), frequency)] = float(figure.group(2))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.report",
                                     description="Print figures of bench logs at chosen frequencies.")
    parser.add_argument("logs", nargs="+", help="run.log files of the benches")
    parser.add_argument("--mhz", nargs="+", type=float, default=[950, 1550, 2150])
    parser.add_argument("--figures", nargs="+", default=["gain_db", "nf_db", "s11_db"])
    args = parser.parse_args(argv)

    table = {}
    for log in args.logs:
        table |= figures_by_frequency(Path(log).read_text())

    # every figure must be there at every frequency asked for
    missing = [f"{name} at {mhz:g} MHz" for name in args.figures for mhz in args.mhz if (name, mhz) not in table]
    if missing:
        raise KeyError(f"not in the logs: {', '.join(missing)}")
    print("MHz     " + "".join(f"{name:>10}" for name in args.figures))
    for mhz in args.mhz:
        print(f"{mhz:<8g}" + "".join(f"{table[(name, mhz)]:10.2f}" for name in args.figures))


if __name__ == "__main__":
    sys.exit(run("arofe.report", main))
