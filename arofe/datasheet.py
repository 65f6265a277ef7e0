# Datasheet tables and curves

import argparse
import csv
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import date, datetime
from pathlib import Path

import numpy as np

from arofe import number as spice_number, raw, read_text, run
from arofe.report import figures_by_frequency
from arofe.settle import FINAL_WINDOWS, settle_time, window_amplitudes
from arofe.sweep import CORNERS, EXTRACTED, SUBCIRCUIT, STEP_MAX_DB, STEP_MIN_DB, centre_index, read_runs, steps_db

CONFIG = "signoff/arofe.toml"
SIGNOFF_RUN = "build/signoff/arofe"
RC_CONFIG = "signoff/arofe_rc.toml"
RC_SIGNOFF_RUN = "build/signoff/arofe_rc"
SWEEP_RUNS = "build/sweep/spec/sweep"
CURVE_RUNS = "build/datasheet/tt"
RC_CURVE_RUNS = "build/datasheet/rc"
CURVE_BENCHES = ["sparam", "wake"]
RC_CURVE_BENCHES = ["sparam", "noise"]
COMMAND = "make datasheet"
# rows of the specification and the project quoted from the run on the resistance extractions
RC_QUOTED = {"gain": "rc_gain", "nf": "rc_nf", "s11": "rc_s11", "gain_low_if": "rc_gain_low_if"}
RC_SOURCE = "extracted with R"
DESIGN_PATHS = ["blocks", "layout", "benches", "signoff/arofe.toml", "signoff/arofe_rc.toml",
                "signoff/arofe.limits.toml", "rtl"]
NOT_MEASURED = "not measured in this run"
SIGNOFF_HINT = "; run `make signoff` first"
MAX_PNG_BYTES = 100_000
WAKE_OPTIONS = {"--freq": "freq", "--t0": "t0", "--cycles": "cycles", "--final-windows": "final_windows",
                "--hop": "hop", "--tol-db": "tol_db"}
MISSED_ROW = re.compile(r"^row (\S+), missed: ", re.MULTILINE)
SETTLE_FIGURE = re.compile(r"^settle_us = (\S+)\s*$", re.MULTILINE)


def progress(text):
    print(f"datasheet: {text}", flush=True)


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    origin: str = "specification"

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        return "none"

    def margin(self, value):
        sides = [value - self.min if self.min is not None else math.inf,
                 self.max - value if self.max is not None else math.inf]
        return min(sides)


@dataclass
class Summary:
    row: Row
    least: float = None
    greatest: float = None
    typical: tuple = ()
    worst: float = None
    worst_where: str = ""
    source: str = ""
    count: int = 0
    run: str = ""

    @property
    def measured(self):
        return self.count > 0

    @property
    def status(self):
        if not self.measured:
            return NOT_MEASURED
        word = "met" if self.row.margin(self.worst) >= 0 else "missed"
        return f"{word} (stretch)" if self.row.stretch else word


@dataclass
class SignoffRun:
    folder: Path
    values: dict
    report: dict
    date: str
    verdict: str
    extracted: dict = field(default_factory=dict)


# Configuration rows

def load_rows(config, root=Path(".")):
    """Return the [[spec]] rows of a configuration, the included (locked) file's rows first."""
    path = root / config
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error

    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(include, root)
    origin = "project" if rows else "specification"
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry or "." not in entry["figure"]:
            raise ValueError(f"{path}: a [[spec]] row lacks its name or its BENCH.NAME figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("about", ""), entry.get("unit", ""),
                        entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)), origin))
    return rows


# Sign-off run

def read_values(path):
    """Return {row: [(value, where, netlist), ...]} from a sign-off values.csv."""
    path = Path(path)
    lines = read_text(path, SIGNOFF_HINT).splitlines()
    reader = csv.DictReader(lines)
    wanted = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != wanted:
        raise ValueError(f"{path}: header is {reader.fieldnames}, expected {wanted}")

    values = {}
    for number, entry in enumerate(reader, start=2):
        if None in entry or any(entry[key] is None for key in wanted):
            raise ValueError(f"{path}, line {number}: expected {len(wanted)} fields")
        try:
            value = float(entry["value"])
        except ValueError:
            raise ValueError(f"{path}, line {number}: garbled value '{entry['value']}'") from None
        if not math.isfinite(value) or not entry["row"] or not entry["where"]:
            raise ValueError(f"{path}, line {number}: empty field or non-finite value")
        values.setdefault(entry["row"], []).append((value, entry["where"], entry["netlist"]))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(read_text(path, SIGNOFF_HINT))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "spec" not in report.get("checks", {}):
        raise ValueError(f"{path}: no spec check in the report")
    verdict = str(report.get("verdict", ""))
    if verdict.upper() in ("PARTIAL", "ERROR") or report.get("not_run"):
        raise ValueError(f"{path}: verdict {verdict}, not a whole sign-off run")
    return report


def check_same_run(values, report, path):
    """Refuse a values file that does not hold the worst figure of every row that the report gives."""
    for key, entry in report.get("figures", {}).items():
        if not key.startswith("spec."):
            continue
        name, worst = key[len("spec."):], entry.get("value") if isinstance(entry, dict) else entry
        if worst is None:
            continue
        found = [value for value, _, _ in values.get(name, [])]
        if not any(math.isclose(value, worst, rel_tol=1e-4, abs_tol=1e-6) for value in found):
            raise ValueError(f"{path}: report.json gives {worst} for {name}, which values.csv does not hold; "
                             f"the two files are from different runs")


ALL_EXTRACTED = frozenset(["*"])


def extracted_blocks(folder, bench):
    """Return the set of blocks that every run of a bench took from layout, or None without a circuit."""
    found = set()
    circuits = 0
    paths = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    for path in paths:
        text = path.read_text()
        if ".subckt" not in text.lower():
            continue
        circuits += 1
        blocks = set(SUBCIRCUIT.findall(text))
        extracted = set(EXTRACTED.findall(text))
        found.add(ALL_EXTRACTED if blocks <= extracted else frozenset(extracted))
    if not circuits:
        return None
    if len(found) != 1:
        raise ValueError(f"{folder}/spec/{bench}: runs differ in which blocks were extracted")
    return set(found.pop())


def read_signoff(folder):
    folder = Path(folder)
    values_path, report_path = folder / "spec" / "values.csv", folder / "report.json"
    values = read_values(values_path)
    report = read_report(report_path)
    check_same_run(values, report, folder)
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime).date().isoformat()
    return SignoffRun(folder, values, report, stamp, str(report.get("verdict", "")))


def source_of(run_data, row, entries):
    """Say whether a row's figures came from the model, the logic, the schematics or extracted blocks."""
    if row.bench == "model":
        return "model"
    if row.bench not in run_data.extracted:
        run_data.extracted[row.bench] = extracted_blocks(run_data.folder, row.bench)
    blocks = run_data.extracted[row.bench]
    if blocks is None:
        if all(netlist == "configured" for _, _, netlist in entries):
            return "logic"
        raise ValueError(f"{run_data.folder}/spec/{row.bench}: no cells.spice for a row measured on a circuit")
    # use the sign-off's own words: a row with any block from its schematic is met on the schematic
    return "extracted" if blocks == ALL_EXTRACTED else "schematic"


def summarise(row, entries):
    """Return the least, typical (tt), greatest and worst figures of one row."""
    summary = Summary(row, count=len(entries))
    if not entries:
        return summary
    numbers = [value for value, _, _ in entries]
    summary.least, summary.greatest = min(numbers), max(numbers)
    typical = [value for value, where, _ in entries if where.split()[0] == "tt"]
    if typical:
        summary.typical = (min(typical), max(typical))
    summary.worst, summary.worst_where, _ = min(entries, key=lambda entry: row.margin(entry[0]))
    return summary


def summaries(rows, run_data, config=CONFIG):
    found = []
    for row in rows:
        entries = run_data.values.get(row.name, [])
        summary = summarise(row, entries)
        if entries:
            summary.source = source_of(run_data, row, entries)
        found.append(summary)
    unknown = sorted(set(run_data.values) - {row.name for row in rows})
    if unknown:
        raise ValueError(f"values.csv holds rows that {config} does not: {', '.join(unknown)}")
    return found


# Curve benches at tt

def run_curves(out, jobs, config=CONFIG, benches=CURVE_BENCHES):
    command = ["signoff", "sim", config, *benches, "--corner", "tt", "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    progress("running " + " ".join(command))
    done = subprocess.run(command, stdout=subprocess.PIPE, text=True)
    print(done.stdout, end="", flush=True)
    missed = MISSED_ROW.findall(done.stdout)
    if done.returncode == 1 and missed:
        # a missed row is a figure for the datasheet, which quotes it as missed; the bench logs are read below
        progress(f"signoff sim exited with status 1 for the missed rows {', '.join(sorted(set(missed)))}")
    elif done.returncode != 0:
        raise ChildProcessError(f"signoff sim exited with status {done.returncode}")


def bench_log(out, bench):
    return figures_by_frequency(read_text(Path(out) / "spec" / bench / "tt" / "run.log"))


def curve(table, name):
    """Return the frequencies in MHz and values of one figure from a bench log table."""
    points = sorted((mhz, value) for (figure, mhz), value in table.items() if figure == name)
    if len(points) < 2:
        raise ValueError(f"the log holds {len(points)} points of {name}")
    return np.array([mhz for mhz, _ in points]), np.array([value for _, value in points])


def check_sweep_against(table, sweep, tolerance=0.02):
    """Refuse a sweep whose tt code 0 differs from the sparam bench run now."""
    for name, values in (("gain_db", sweep.gain[0]), ("s11_db", sweep.s11[0])):
        mhz, bench = curve(table, name)
        ours = np.interp(mhz, sweep.freq / 1e6, values)
        on_grid = np.min(np.abs(sweep.freq[:, None] / 1e6 - mhz[None, :]), axis=0) < 1e-6
        if not on_grid.all():
            raise ValueError(f"the sweep's grid misses {mhz[~on_grid][0]:g} MHz of the sparam bench")
        error = np.abs(ours - bench)
        if error.max() > tolerance:
            worst = int(np.argmax(error))
            raise ValueError(f"the sweep's tt {name} differs from the sparam bench by {error[worst]:.3f} dB "
                             f"at {mhz[worst]:g} MHz; rerun make sweep-gain")


def check_signoff_against(table, run_data, tolerance=0.02, row="gain"):
    """Refuse a sign-off run whose tt gain differs from the sparam bench run now."""
    _, bench = curve(table, "gain_db")

    # values.csv keeps the bench's print order, which is rising frequency
    signed = [value for value, where, _ in run_data.values.get(row, []) if where == "tt"]
    if len(signed) != len(bench) or np.max(np.abs(bench - np.array(signed))) > tolerance:
        raise ValueError("the tt gain of the sign-off run differs from the sparam bench run now, "
                         "so the design has changed since that run; rerun the sign-off first")


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"Generated by {COMMAND} (python3 -m arofe.datasheet)"})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_PNG_BYTES:
        raise ValueError(f"{path} is {size} bytes, over the 100 kB budget")
    progress(f"wrote {path} ({size // 1000} kB)")


def plot_gain_s11(path, corner, resistive=None):
    """Plot every code's gain and S11 from the sweep, and code 0 with wire resistance when given.

    resistive is (MHz, gain, S11) of the sparam bench on the resistance extractions."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), dpi=90, sharex=True)
    colours = plt.get_cmap("tab10")(np.arange(len(corner.gain)))
    for code, (gain, s11) in enumerate(zip(corner.gain, corner.s11)):
        top.plot(corner.freq / 1e6, gain, color=colours[code], linewidth=1.4, label=f"code {code}",
                 linestyle="--" if code >= 4 else "-")
        bottom.plot(corner.freq / 1e6, s11, color=colours[code], linewidth=1.4, linestyle="--" if code >= 4 else "-")
    if resistive is not None:
        mhz, gain, s11 = resistive
        top.plot(mhz, gain, color="black", marker="o", markersize=3, linewidth=1.4, label="code 0, R extracted")
        bottom.plot(mhz, s11, color="black", marker="o", markersize=3, linewidth=1.4)
    bottom.axhline(-7, color="black", linestyle=":", linewidth=1.0)
    top.set_ylabel("Gain (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (MHz)")
    bottom.set_xlim(950, 2150)
    top.set_title("Gain and S11 of every code, tt", fontsize=10)
    top.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(figure, path)


def plot_noise(path, mhz, nf):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    axes.plot(mhz, nf, marker="o", markersize=3, linewidth=1.4)
    axes.axhline(7, color="black", linestyle=":", linewidth=1.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_xlim(950, 2150)
    axes.set_ylim(0, max(8, math.ceil(float(np.max(nf))) + 1))
    axes.set_title("Noise figure at code 0, tt, 290 K source, wire resistance extracted", fontsize=10)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    save(figure, path)


def plot_steps(path, corner):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7, 3.8), dpi=90)
    colours = plt.get_cmap("tab10")(np.arange(len(corner.gain)))
    for code, step in enumerate(steps_db(corner.gain)):
        axes.plot(corner.freq / 1e6, step, color=colours[code], linewidth=1.4, label=f"{code} to {code + 1}",
                  linestyle="--" if code >= 4 else "-")
    for limit in (STEP_MIN_DB, STEP_MAX_DB):
        axes.axhline(limit, color="black", linestyle=":", linewidth=1.0)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Step (dB)")
    axes.set_xlim(950, 2150)
    axes.set_ylim(2.2, 3.8)
    axes.set_title("Adjacent attenuation steps, tt", fontsize=10)
    axes.legend(fontsize=8, title="codes", title_fontsize=8, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axes.grid(True, linewidth=0.4, alpha=0.5)
    save(figure, path)


def wake_settings(config, root=Path(".")):
    """Return the settling options that the wake bench's post step passes to arofe.settle."""
    path = root / config
    data = tomllib.loads(path.read_text())
    post = [bench.get("post", "") for bench in data.get("bench", []) if bench.get("name") == "wake"]
    if len(post) != 1 or "arofe.settle" not in post[0]:
        raise ValueError(f"{path}: no wake bench whose post step runs arofe.settle")
    words = shlex.split(post[0])
    settings = {"tol_db": 0.5, "final_windows": FINAL_WINDOWS, "hop": None}
    for option, value in zip(words, words[1:]):
        if option in WAKE_OPTIONS:
            settings[WAKE_OPTIONS[option]] = spice_number(value)
    missing = [option for option in ("--freq", "--t0", "--cycles") if WAKE_OPTIONS[option] not in settings]
    if missing:
        raise ValueError(f"{path}: the wake post step lacks {', '.join(missing)}")
    settings["cycles"] = int(settings["cycles"])
    settings["final_windows"] = int(settings["final_windows"])
    return settings


def read_wake(path):
    plots = raw.read(path)
    plot = raw.select(plots, "outd", "time", str(path))
    names = ["outd", "v(pd)", "v(ok)", "v(ready)"]
    return np.asarray(plot.scale, dtype=float), {name: np.asarray(plot.vector(name), dtype=float) for name in names}


def plot_wake(path, time, signals, settings, printed):
    """Plot PD, ok and READY above the output tone and its amplitude; return the settling time."""
    plt = pyplot()
    outd = signals["outd"]
    freq, t0, cycles = settings["freq"], settings["t0"], settings["cycles"]
    result = settle_time(time, outd, freq, t0, settings["tol_db"], cycles,
                         final_windows=settings["final_windows"], hop=settings["hop"])
    if not math.isclose(result.settle * 1e6, printed, abs_tol=1e-3):
        raise ValueError(f"the wake run printed settle_us = {printed}, and its raw file gives "
                         f"{result.settle * 1e6:.4f}")
    ends, amplitudes = window_amplitudes(time, outd, freq, t0, cycles, settings["final_windows"], settings["hop"])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), dpi=90, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.4]})
    for offset, (name, label) in enumerate((("v(pd)", "PD"), ("v(ok)", "ok"), ("v(ready)", "READY"))):
        top.plot(time * 1e6, signals[name] + 2.2 * (2 - offset), linewidth=1.2, label=label)
    top.set_yticks([2.2 * (2 - offset) + 0.9 for offset in range(3)], ["PD", "ok", "READY"])
    top.set_title(f"Wake-up at code 0, tt, -40 dBm tone at {freq / 1e6:g} MHz", fontsize=10)

    # thin the carrier to a band, since it has over a thousand cycles
    bins = 2000
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    low = np.full(bins, np.inf)
    high = np.full(bins, -np.inf)
    np.minimum.at(low, index, outd)
    np.maximum.at(high, index, outd)
    keep = np.isfinite(low)
    centres = 0.5 * (edges[:-1] + edges[1:])[keep]
    bottom.fill_between(centres * 1e6, low[keep] * 1e3, high[keep] * 1e3, color="tab:blue", alpha=0.35,
                        linewidth=0, label="outd")
    bottom.plot(ends * 1e6, amplitudes * 1e3, color="tab:red", linewidth=1.2,
                label=f"{freq / 1e6:g} MHz amplitude")
    settled = t0 + result.settle
    bottom.axvline(settled * 1e6, color="black", linestyle="--", linewidth=0.8)
    bottom.text(settled * 1e6 + 0.02, result.final * 1e3 * 1.25,
                f"within {settings['tol_db']:g} dB after {result.settle * 1e6:.2f} us", fontsize=8)
    bottom.set_xlabel("Time (us)")
    bottom.set_ylabel("Output (mV)")
    bottom.set_xlim(0, time[-1] * 1e6)
    bottom.legend(fontsize=8, loc="lower right")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(figure, path)
    return result.settle


# Characteristics page

def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.2f}" if abs(value) >= 1 or value == 0 else f"{value:.3g}"


def typical_text(summary):
    if not summary.typical:
        return ""
    low, high = summary.typical
    if math.isclose(low, high, rel_tol=1e-3, abs_tol=1e-6):
        return number(low)
    return f"{number(low)} to {number(high)}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" if cell != "" else "     -" for cell in row[1:])
    return lines + [""]


def row_table(found, run_label):
    rows = []
    for summary in found:
        row = summary.row
        if summary.measured:
            cells = [number(summary.least), typical_text(summary), number(summary.greatest),
                     summary.worst_where, summary.source, summary.run or run_label]
        else:
            cells = ["", "", "", "", "", ""]
        rows.append([f"{row.about or row.name} (``{row.name}``)", *cells[:3], row.unit, row.limit, *cells[3:],
                     summary.status])
    return list_table(["Row", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Worst at", "Source", "Run", "Status"],
                      rows, [26, 7, 9, 7, 5, 10, 9, 8, 9, 10])


def code_table(corners):
    rows = []
    for code in range(len(corners[0].gain)):
        at_centre = [corner.gain[code][centre_index(corner.freq)] for corner in corners]
        typical = corners[0]
        rows.append([str(code), f"{3 * code}", number(min(at_centre)), number(at_centre[0]), number(max(at_centre)),
                     f"{number(typical.gain[code].min())} to {number(typical.gain[code].max())}",
                     number(max(corner.s11[code].max() for corner in corners))])
    return list_table(["Code", "Nominal attenuation (dB)", "Min gain at 1550 MHz (dB)", "Typ (tt)", "Max",
                       "Gain over the band at tt (dB)", "Greatest S11 (dB)"], rows, [8, 14, 14, 10, 10, 20, 14])


def quote_resistive(found, resistive, rc_label):
    """Return the summaries with the rows of RC_QUOTED replaced by their figures on the resistance extractions."""
    by_name = {summary.row.name: summary for summary in resistive}
    quoted = []
    for summary in found:
        rc_name = RC_QUOTED.get(summary.row.name)
        if rc_name is None:
            quoted.append(summary)
            continue
        rc = by_name.get(rc_name)
        if rc is None:
            raise ValueError(f"{RC_CONFIG} has no row {rc_name} to quote for {summary.row.name}")
        if (rc.row.min, rc.row.max, rc.row.unit) != (summary.row.min, summary.row.max, summary.row.unit):
            raise ValueError(f"{rc_name} of {RC_CONFIG} has the limit {rc.row.limit}, and {summary.row.name} "
                             f"{summary.row.limit}; a quoted row must keep its limit")
        quoted.append(Summary(summary.row, rc.least, rc.greatest, rc.typical, rc.worst, rc.worst_where,
                              RC_SOURCE if rc.source == "extracted" else rc.source, rc.count, rc_label))
    return quoted


def design_commit(root=Path(".")):
    """Return the commit of the design's sources, and whether the work tree changes any of them."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0 or not head.stdout.strip():
        raise ChildProcessError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = git("status", "--porcelain", "--", *DESIGN_PATHS)
    if changed.returncode != 0:
        raise ChildProcessError(f"git status failed: {changed.stderr.strip()}")
    return head.stdout.strip(), bool(changed.stdout.strip())


def failed_items(report):
    """Return the names of the report's failed items, spec rows first."""
    checks = report.get("checks", {})
    names = []
    for check in ["spec", *[name for name in checks if name != "spec"]]:
        for item in checks.get(check, {}).get("items", []):
            if item.get("status") == "fail":
                names.append(item.get("name", "") if check == "spec" else f"{check}:{item.get('name', '')}")
    return names


def write_characteristics(path, found, corners, run_data, sweep_date, today, settle, resistive, rc_data,
                          commit=("unknown", False)):
    signed = f"{Path(CONFIG).stem} {run_data.date}"
    rc_signed = f"{Path(RC_CONFIG).stem} {rc_data.date}"
    rc_verdict = f"That run ended with the verdict {rc_data.verdict}"
    rc_failed = failed_items(rc_data.report)
    rc_verdict += f", from these failed items: {', '.join(rc_failed)}." if rc_failed else "."
    failed = failed_items(run_data.report)
    verdict = f"The capacitance-only run ended with the verdict {run_data.verdict}"
    verdict += f", from these failed items: {', '.join(failed)}." if failed else "."
    found = quote_resistive(found, resistive, rc_signed)
    specification = [summary for summary in found if summary.row.origin == "specification"]
    project = [summary for summary in found if summary.row.origin == "project"]
    quoted = ", ".join(f"``{name}``" for name in RC_QUOTED)
    rc_quoted = ", ".join(f"``{name}``" for name in RC_QUOTED.values())
    head, changed = commit
    design = f"at commit {head}"
    if changed:
        design += ", with changes to the design's sources in the work tree"
    lines = [
        ".. Generated by make datasheet (python3 -m arofe.datasheet), do not edit.",
        "",
        f"This section is generated by ``{COMMAND}`` on {today} {design}, whose sparam benches at tt agree",
        "with both sign-off runs below within 0.02 dB. The rows",
        f"{quoted} (gain, noise figure and S11 at code 0, and the gain with 25 ohm IF ports)",
        f"come from the sign-off run on the five blocks' extractions with wire resistance, every finger a",
        f"device, in ``{RC_SIGNOFF_RUN}`` of {rc_data.date} (``signoff run {RC_CONFIG}``), and their",
        f"source reads \"{RC_SOURCE}\". Every other row comes from the whole sign-off run on Magic's",
        "capacitance-only extractions with each device's parallel fingers merged, in",
        f"``{SIGNOFF_RUN}`` of {run_data.date} (``signoff run {CONFIG}``), because the transients and",
        "the mismatch runs do not finish in CI with resistance. The gain of each code comes from",
        f"``make sweep-gain`` of {sweep_date} on the capacitance-only extractions. {verdict}",
        "",
        "Min and Max are taken over the corners at which a row is judged (tt, ss_cold, ss_hot, ff_cold and",
        "ff_hot unless the row names fewer), over every frequency that it covers and over its mismatch",
        "samples. Typ is the same at tt alone. Worst at names the run whose figure lies nearest to or",
        "furthest past the limit. The source is extracted where every block of the bench was simulated from",
        "its extracted layout, schematic where any block was simulated from its schematic with junction areas",
        "and estimated wire loads, as the sign-off says, logic for the sequencer, and model for the",
        "Python model. A stretch row gates nothing.",
        "",
        "With wire resistance",
        "~~~~~~~~~~~~~~~~~~~~",
        "",
        f"These rows come from the run in ``{RC_SIGNOFF_RUN}`` of {rc_data.date} (``signoff run {RC_CONFIG}``),",
        "which simulates gain, noise figure, S11, the steps and the operating point on the five blocks'",
        f"extractions with wire resistance, every finger a device. {rc_verdict} The tables below",
        f"quote {rc_quoted} from here as {quoted}.",
        "",
        *row_table(resistive, rc_signed),
        "Specification",
        "~~~~~~~~~~~~~",
        "",
        *row_table(specification, signed),
        "Project rows",
        "~~~~~~~~~~~~",
        "",
        "These rows hold the budgets and operating points of the design itself at the same corners.",
        "",
        *row_table(project, signed),
        "Gain at each code",
        "~~~~~~~~~~~~~~~~~",
        "",
        f"These figures come from the eight-code band sweep of {sweep_date} in 10 MHz steps, on the",
        "netlists that its run names. Only code 0 has a gain and S11 limit.",
        "",
        *code_table(corners),
        f"The wake-up run at tt for the curves below settled within 0.5 dB {settle * 1e6:.2f} us after PD was released.",
        "",
    ]
    Path(path).write_text("\n".join(lines))
    progress(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arofe.datasheet",
                                     description="Write the datasheet's characteristics and curves.")
    parser.add_argument("--signoff", default=SIGNOFF_RUN, help="folder of the last whole sign-off run")
    parser.add_argument("--rc-signoff", default=RC_SIGNOFF_RUN,
                        help="folder of the last sign-off run on the resistance extractions")
    parser.add_argument("--sweep", default=SWEEP_RUNS, help="folder of the band sweep's corner runs")
    parser.add_argument("--out", default=CURVE_RUNS, help="folder for the curve benches at tt")
    parser.add_argument("--rc-out", default=RC_CURVE_RUNS,
                        help="folder for the curve benches at tt on the resistance extractions")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="read the curve runs already in --out")
    args = parser.parse_args(argv)
    doc = Path(args.doc)

    # read every input before simulating
    progress(f"reading {args.signoff}")
    run_data = read_signoff(args.signoff)
    rows = load_rows(CONFIG)
    found = summaries(rows, run_data)
    progress(f"{sum(summary.measured for summary in found)} of {len(found)} rows measured in the sign-off run "
             f"of {run_data.date}")
    progress(f"reading {args.rc_signoff}")
    rc_data = read_signoff(args.rc_signoff)
    resistive = summaries(load_rows(RC_CONFIG), rc_data, RC_CONFIG)
    try:
        corners = read_runs(args.sweep, CORNERS)
    except (OSError, raw.RawError) as error:
        raise type(error)(f"{error}; run `make sweep-gain` first") from error
    sweep_date = corners[0].date

    # rerun the curve benches at tt
    if not args.reuse:
        run_curves(args.out, args.jobs)
        run_curves(args.rc_out, args.jobs, RC_CONFIG, RC_CURVE_BENCHES)
    sparam = bench_log(args.out, "sparam")
    check_sweep_against(sparam, corners[0])
    check_signoff_against(sparam, run_data)
    rc_sparam = bench_log(args.rc_out, "sparam")
    check_signoff_against(rc_sparam, rc_data, row="rc_gain")
    progress("the sweep and both sign-off runs agree with the sparam benches at tt")
    rc_mhz, rc_gain = curve(rc_sparam, "gain_db")
    _, rc_s11 = curve(rc_sparam, "s11_db")
    mhz, nf = curve(bench_log(args.rc_out, "noise"), "nf_db")
    wake_folder = Path(args.out) / "spec" / "wake" / "tt"
    time, signals = read_wake(wake_folder / "wake.raw")
    printed = SETTLE_FIGURE.findall(read_text(wake_folder / "post.log"))
    if len(printed) != 1:
        raise ValueError(f"{wake_folder}/post.log holds {len(printed)} settle_us figures")
    settings = wake_settings(CONFIG)

    # write the curves and the table
    plot_gain_s11(doc / "datasheet_gain_s11.png", corners[0], (rc_mhz, rc_gain, rc_s11))
    plot_noise(doc / "datasheet_nf.png", mhz, nf)
    plot_steps(doc / "datasheet_steps.png", corners[0])
    settle = plot_wake(doc / "datasheet_wake.png", time, signals, settings, float(printed[0]))
    write_characteristics(doc / "datasheet_characteristics.rst", found, corners, run_data, sweep_date,
                          date.today().isoformat(), settle, resistive, rc_data, design_commit())
    missed = [summary.row.name for summary in found + resistive if summary.status == "missed"]
    open_rows = [summary.row.name for summary in found + resistive if not summary.measured]
    if missed:
        progress(f"missed rows: {', '.join(missed)}")
    if open_rows:
        progress(f"rows not measured in this run: {', '.join(open_rows)}")


if __name__ == "__main__":
    sys.exit(run("arofe.datasheet", main))
