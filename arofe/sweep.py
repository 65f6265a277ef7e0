# Eight-code band sweep record

import argparse
import re
import sys
from dataclasses import dataclass
from datetime import datetime
from pathlib import Path

import numpy as np

from arofe import raw, read_text, run
from arofe.steps import CODES, steps_db

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STEP_MIN_DB = 2.4
STEP_MAX_DB = 3.6
S11_MAX_DB = -7.0
GAIN_MIN_DB = 10.0
CENTRE_HZ = 1550e6
COMMAND = "make sweep-gain"
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)", re.MULTILINE | re.IGNORECASE)


@dataclass
class Corner:
    name: str
    freq: np.ndarray
    gain: np.ndarray
    s11: np.ndarray
    date: str = ""
    extracted: tuple = ()
    schematic: tuple = ()


def progress(text):
    print(f"sweep: {text}", flush=True)


def real_db(plot, name, path):
    """Return a dB vector that ngspice stored in a complex AC plot, refusing a phase."""
    value = np.asarray(plot.vector(name))
    if np.any(np.abs(np.imag(value)) > 1e-9 * (1 + np.abs(np.real(value)))):
        raise ValueError(f"{path}: vector '{name}' is not a real dB value")
    return np.real(value).astype(float)


def raw_date(text):
    """Return the ISO date of an ngspice Date: line, or the text itself when it does not parse."""
    try:
        return datetime.strptime(" ".join(text.split()), "%a %b %d %H:%M:%S %Y").date().isoformat()
    except ValueError:
        return text.strip()


def read_corner(folder, name=None):
    """Read sweep_code0.raw to sweep_code7.raw of one run folder."""
    folder = Path(folder)
    freq = None
    gains, matches = [], []
    date = ""
    for code in range(CODES):
        path = folder / f"sweep_code{code}.raw"
        plot = raw.select(raw.read(path), "gain", "frequency", str(path))
        points = np.asarray(plot.scale, dtype=float)
        gain = real_db(plot, "gain", path)
        s11 = real_db(plot, "s11", path)

        # sort by frequency and hold every code to the first one's points
        order = np.argsort(points, kind="stable")
        points, gain, s11 = points[order], gain[order], s11[order]
        if len(points) < 2 or np.any(np.diff(points) <= 0):
            raise ValueError(f"{path}: repeated or too few frequency points")
        if freq is None:
            freq = points
        elif len(points) != len(freq) or not np.allclose(points, freq, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: frequencies differ from those of code 0")
        gains.append(gain)
        matches.append(s11)
        date = date or raw_date(plot.date)
    return Corner(name or folder.name, freq, np.array(gains), np.array(matches), date,
                  *netlist_cells(folder))


def netlist_cells(folder):
    """Return the blocks that a run took from their extracted layouts, and the others, from its cells.spice."""
    text = read_text(Path(folder) / "cells.spice")
    extracted = set(EXTRACTED.findall(text))
    return tuple(sorted(extracted)), tuple(sorted(set(SUBCIRCUIT.findall(text)) - extracted))


def centre_index(freq):
    """Return the index of 1550 MHz, which must lie on the grid."""
    index = int(np.argmin(np.abs(freq - CENTRE_HZ)))
    if abs(freq[index] - CENTRE_HZ) > 1.0:
        raise ValueError(f"1550 MHz is not on the sweep's grid (nearest {freq[index] / 1e6:.3f} MHz)")
    return index


def step_margin(step):
    return np.minimum(step - STEP_MIN_DB, STEP_MAX_DB - step)


def worst_step(freq, gain):
    """Return (step in dB, lower code, frequency) of the step nearest to or furthest past a limit."""
    steps = steps_db(gain)
    code, point = np.unravel_index(np.argmin(step_margin(steps)), steps.shape)
    return float(steps[code, point]), int(code), float(freq[point])


def failures(corner):
    """List every figure of a corner outside its limit, one line for each code pair or check."""
    found = []
    steps = steps_db(corner.gain)
    for code, row in enumerate(steps):
        outside = step_margin(row) < 0
        if outside.any():
            worst = int(np.argmin(step_margin(row)))
            found.append(f"{corner.name}: step from code {code} to {code + 1} is outside 2.4 to 3.6 dB "
                         f"at {outside.sum()} of {len(row)} points, worst {row[worst]:.3f} dB "
                         f"at {corner.freq[worst] / 1e6:.0f} MHz")

    # check code 0 against the gain and S11 rows
    s11 = corner.s11[0]
    above = s11 > S11_MAX_DB
    if above.any():
        worst = int(np.argmax(s11))
        found.append(f"{corner.name}: S11 at code 0 is above -7 dB at {above.sum()} of {len(s11)} points, "
                     f"worst {s11[worst]:.3f} dB at {corner.freq[worst] / 1e6:.0f} MHz")
    gain = corner.gain[0]
    below = gain < GAIN_MIN_DB
    if below.any():
        worst = int(np.argmin(gain))
        found.append(f"{corner.name}: gain at code 0 is under 10 dB at {below.sum()} of {len(gain)} points, "
                     f"worst {gain[worst]:.3f} dB at {corner.freq[worst] / 1e6:.0f} MHz")
    return found


def table(header, rows, widths=None):
    """Return an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def corner_table(corner):
    centre = centre_index(corner.freq)
    steps = steps_db(corner.gain)
    rows = []
    for code in range(CODES):
        gain = corner.gain[code]
        if code < CODES - 1:
            low, high = steps[code].min(), steps[code].max()
            status = "met" if STEP_MIN_DB <= low and high <= STEP_MAX_DB else "missed"
            step = f"{low:.2f} to {high:.2f} ({status})"
        else:
            step = ""
        rows.append([str(code), f"{gain.min():.2f}", f"{gain.max():.2f}", f"{gain[centre]:.2f}", step,
                     f"{corner.s11[code].max():.2f}"])
    return table(["Code", "Least gain (dB)", "Greatest gain (dB)", "Gain at 1550 MHz (dB)",
                   "Step to the next code (dB)", "Greatest S11 (dB)"], rows, [8, 15, 15, 17, 27, 15])


def summary_rows(corners):
    rows = []
    for corner in corners:
        step, code, freq = worst_step(corner.freq, corner.gain)
        step_status = "met" if STEP_MIN_DB <= step <= STEP_MAX_DB else "missed"
        worst_s11 = int(np.argmax(corner.s11[0]))
        s11 = corner.s11[0][worst_s11]
        rows.append([corner.name,
                     f"{step:.3f} ({step_status}), codes {code} to {code + 1} at {freq / 1e6:.0f} MHz",
                     f"{s11:.3f} ({'met' if s11 <= S11_MAX_DB else 'missed'}) at {corner.freq[worst_s11] / 1e6:.0f} MHz",
                     f"{corner.gain[0].min():.2f} ({'met' if corner.gain[0].min() >= GAIN_MIN_DB else 'missed'})"])
    return rows


def describe_netlists(corners):
    """Say which blocks the runs took from their layouts, and refuse runs that differ."""
    kinds = {(corner.extracted, corner.schematic) for corner in corners}
    if len(kinds) != 1:
        raise ValueError("the corners were not all run on the same extracted blocks")
    return describe_blocks(*kinds.pop())


def describe_blocks(extracted, schematic):
    """Say which blocks were extracted and which came from their schematics."""
    if not extracted:
        return "every block from its schematic"
    if not schematic:
        return f"every block ({', '.join(extracted)}) extracted"
    return f"{' and '.join(extracted)} extracted and {' and '.join(schematic)} from their schematics"


def write_rst(path, corners, source):
    dates = sorted({corner.date for corner in corners if corner.date})
    spacing = (corners[0].freq[1] - corners[0].freq[0]) / 1e6
    lines = [
        ".. Generated by make sweep-gain (python3 -m arofe.sweep), do not edit.",
        "",
        "Eight-code band sweep",
        "=====================",
        "",
        f"This page is generated by ``{COMMAND}`` from the runs in ``{source}`` of {', '.join(dates) or 'an unknown date'}.",
        f"The sweep simulates the whole front end with {describe_netlists(corners)},",
        f"at every code from 950 to 2150 MHz in {spacing:g} MHz steps. Gain and S11 are defined as in the",
        "sign-off benches. Each adjacent step must lie within 2.4 to 3.6 dB,",
        "and at code 0 the gain must be at least 10 dB and S11 at most -7 dB. S11 at the other codes",
        "has no limit and is listed for information.",
        "",
        "Worst figures",
        "-------------",
        "",
        *table(["Corner", "Worst step (dB)", "Worst S11 at code 0 (dB)", "Least gain at code 0 (dB)"],
               summary_rows(corners), [12, 40, 28, 20]),
        "Failures",
        "--------",
        "",
    ]
    found = [line for corner in corners for line in failures(corner)]
    if found:
        lines += [f"- {line}" for line in found] + [""]
    else:
        lines += ["No figure is outside its limit at any corner.", ""]
    for corner in corners:
        title = f"Corner {corner.name}"
        lines += [title, "-" * len(title), "", *corner_table(corner)]
    lines += [".. figure:: sweep_gain.png", "", "   Gain of every code against frequency, tt bold.", ""]
    Path(path).write_text("\n".join(lines))
    return found


def plot_gain(path, corners, typical="tt"):
    """Plot every code's gain against frequency, the typical corner bold."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=90)
    colours = plt.get_cmap("tab10")(np.arange(CODES))
    for corner in corners:
        bold = corner.name == typical
        for code in range(CODES):
            axes.plot(corner.freq / 1e6, corner.gain[code], color=colours[code],
                      linewidth=2.0 if bold else 0.6, alpha=1.0 if bold else 0.7,
                      label=f"code {code}" if bold else None)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_xlim(950, 2150)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.set_title(f"Gain of every code, {typical} bold, other corners thin", fontsize=10)
    axes.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"Generated by {COMMAND} (python3 -m arofe.sweep)"})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise ValueError(f"{path} is {size} bytes, over the 100 kB budget")


def read_runs(folder, names):
    corners = []
    for name in names:
        progress(f"reading {name}")
        corners.append(read_corner(Path(folder) / name, name))
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.sweep",
                                     description="Record the eight-code band sweep of every corner.")
    parser.add_argument("runs", help="folder that holds one run folder per corner (build/sweep/spec/sweep)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners, the typical one first")
    parser.add_argument("--rst", default="doc/sweep_gain.rst")
    parser.add_argument("--png", default="doc/sweep_gain.png")
    args = parser.parse_args(argv)

    corners = read_runs(args.runs, args.corners)
    for corner in corners:
        step, code, freq = worst_step(corner.freq, corner.gain)
        progress(f"{corner.name}: worst step {step:.3f} dB (codes {code} to {code + 1}, {freq / 1e6:.0f} MHz), "
                 f"S11 at code 0 at most {corner.s11[0].max():.3f} dB")

    found = write_rst(args.rst, corners, args.runs)
    progress(f"wrote {args.rst}")
    plot_gain(args.png, corners, args.corners[0])
    progress(f"wrote {args.png} ({Path(args.png).stat().st_size // 1000} kB)")
    for line in found:
        progress(f"failure: {line}")
    if found:
        raise ArithmeticError(f"{len(found)} failures, listed in {args.rst}")
    progress("every figure within its limit")


if __name__ == "__main__":
    sys.exit(run("arofe.sweep", main))
