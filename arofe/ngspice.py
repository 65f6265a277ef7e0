# Command benches: decks around the netlist that signoff hands over

import os
import subprocess
from pathlib import Path


class Setting:
    """The corner, folder and netlist that signoff passes in the environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.root = Path(__file__).resolve().parent.parent
        self.top = self.root / "blocks" / "arofe.spice"


def run(deck_path, log_path, minutes=20):
    """Run ngspice in batch mode and raise on any error it reports."""
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent, timeout=minutes * 60)
    text = Path(log_path).read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()]
    if done.returncode != 0 or problems:
        first = problems[0] if problems else f"exit status {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {first} (see {log_path})")
    return text
