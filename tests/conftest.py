# Shared test helpers

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def raw_bytes(plots, binary=True, title="synthetic test data"):
    """Format plots as ngspice writes them. A plot is (name, [(vector, type, values), ...])."""
    chunks = []
    for name, vectors in plots:
        is_complex = any(np.iscomplexobj(values) for _, _, values in vectors)
        points = len(vectors[0][2])
        lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970",
                 f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
                 f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
        lines += [f"\t{index}\t{vector}\t{kind}"
                  for index, (vector, kind, _) in enumerate(vectors)]
        lines.append("Binary:" if binary else "Values:")
        chunks.append(("\n".join(lines) + "\n").encode())

        # lay the values out point by point
        table = np.column_stack([np.asarray(values, dtype=complex if is_complex else float)
                                 for _, _, values in vectors])
        if binary:
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            chunks.append(table.astype("<f8").tobytes())
        else:
            text = []
            for index, row in enumerate(table):
                cells = ([f"{value.real:.15e},{value.imag:.15e}" for value in row]
                         if is_complex else [f"{value:.15e}" for value in row])
                text.append(f" {index}\t{cells[0]}\n")
                text.extend(f"\t{cell}\n" for cell in cells[1:])
                text.append("\n")
            chunks.append("".join(text).encode())
    return b"".join(chunks)


@pytest.fixture
def write_raw(tmp_path):
    """Write plots into a raw file under the test's temporary folder and return its path."""
    def write(name, plots, binary=True):
        path = tmp_path / name
        path.write_bytes(raw_bytes(plots, binary))
        return path
    return write


@pytest.fixture
def cli():
    """Run one of the package's command-line modules and return the finished process."""
    def run(module, *args):
        env = dict(os.environ, PYTHONPATH=str(ROOT))
        command = [sys.executable, "-m", f"arofe.{module}", *map(str, args)]
        print("running", " ".join(command[2:]))
        return subprocess.run(command, cwd=ROOT, env=env, capture_output=True,
                               text=True, timeout=120)
    return run


def figures(stdout, name):
    """Return the values printed as 'name = number', refusing any other stdout line."""
    values = []
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        assert match, f"unexpected output line: {line!r}"
        assert match.group(1) == name, f"unexpected figure name in {line!r}"
        values.append(float(match.group(2)))
    return values


def uneven_time(stop, step, seed=1):
    """Return a time vector from 0 to stop with steps spread from half to one and a half of step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5 * step, 1.5 * step, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)
