# AROFE figure extractors

import re
import sys
from decimal import Decimal
from pathlib import Path

__version__ = "0.1.0"

SCALE = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9,
         "p": -12, "f": -15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)",
                          re.IGNORECASE)


def number(text):
    """Read a number as a deck writes it (60n, 960meg, 1.5e-9)."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: '{text}'")
    return float(Decimal(match.group(1)).scaleb(SCALE[match.group(2).lower()]))


def read_text(path, hint=""):
    """Return a file's text, or fail with its path, the reason and an optional hint."""
    try:
        return Path(path).read_text()
    except OSError as error:
        raise OSError(f"cannot read {path}: {error.strerror}{hint}") from error


def print_figure(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def note(text):
    print(f"# {text}", file=sys.stderr, flush=True)


def run(program, main, argv=None):
    """Run a command-line entry point, turning any input error into exit 1."""
    try:
        main(argv)
    except (OSError, ValueError, KeyError, ArithmeticError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"{program}: error: {message}", file=sys.stderr, flush=True)
        return 1
    return 0
