# Datasheet generator tests

import json
import shutil
import subprocess

import numpy as np
import pytest

from arofe.datasheet import (NOT_MEASURED, Row, check_same_run, check_signoff_against, check_sweep_against,
                             load_rows, read_report, read_signoff, read_values, row_table, source_of, summaries,
                             plot_gain_s11, plot_wake, quote_resistive, run_curves, summarise, wake_settings)
from arofe.report import figures_by_frequency
from arofe.sweep import Corner
from conftest import CASES, ROOT, uneven_time


@pytest.fixture
def signoff_run(tmp_path):
    """Lay out a sign-off run folder from the case files, with one cells.spice for each bench."""
    folder = tmp_path / "arofe"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", folder / "spec" / "values.csv")
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    circuits = {
        "sparam": "* The cells of bench sparam\n* att_in, extracted by Magic\n.subckt att_in in out\n.ends\n"
                  "* lna, extracted by Magic\n.subckt lna in out\n.ends\n.subckt bias pd ok\n.ends\n",
        "noise": "* The cells of bench noise\n* lna, extracted by Magic\n.subckt lna in out\n.ends\n",
        "steps": "* The cells of bench steps\n.subckt att_rear in out\n.ends\n",
        "seqsim": "* The cells of bench seqsim\n",
    }
    for bench, text in circuits.items():
        for corner in ("tt", "ff_hot"):
            (folder / "spec" / bench / corner).mkdir(parents=True)
            (folder / "spec" / bench / corner / "cells.spice").write_text(text)
    return folder


def rows():
    return load_rows("tests/cases/datasheet_config.toml", ROOT)


def by_name(found):
    return {summary.row.name: summary for summary in found}


def test_rows_in_order():
    found = rows()
    print([(row.name, row.origin) for row in found])
    assert [row.name for row in found] == ["gain", "nf", "step", "model_agreement", "logic_bench", "gain_mismatch"]
    assert [row.origin for row in found] == ["specification"] * 5 + ["project"]
    assert found[2].limit == "2.4 to 3.6 dB"
    assert found[1].limit == "at most 7 dB"


def test_least_typical_greatest(signoff_run):
    run_data = read_signoff(signoff_run)
    found = by_name(summaries(rows(), run_data))
    gain = found["gain"]
    print(f"gain {gain.least} {gain.typical} {gain.greatest}, worst {gain.worst} at {gain.worst_where}")
    assert (gain.least, gain.typical, gain.greatest) == (12.34, (14.93, 15.30), 17.56)
    assert (gain.worst, gain.worst_where, gain.status) == (12.34, "ff_hot", "met")

    # a max row takes its greatest value as the worst
    nf = found["nf"]
    assert (nf.least, nf.typical, nf.greatest) == (3.99, (4.80, 4.80), 6.33)
    assert (nf.worst, nf.worst_where) == (6.33, "ff_hot")

    # tt samples count as typical
    mismatch = found["gain_mismatch"]
    assert mismatch.typical == (14.70, 15.61)
    assert mismatch.worst_where == "ff_hot sample 26"


@pytest.mark.parametrize("reverse", [False, True])
def test_two_sided_worst_both_orders(reverse):
    row = Row("step", "steps.step_db", min=2.4, max=3.6)
    entries = [(2.95, "tt", "x"), (3.32, "ss_cold", "x"), (2.70, "ff_hot", "x")]
    entries = entries[::-1] if reverse else entries
    assert summarise(row, entries).worst_where == "ss_cold"

    # the low side wins once it is nearer its limit
    entries = [(2.62, where, netlist) if value == 2.70 else (value, where, netlist) for value, where, netlist in entries]
    summary = summarise(row, entries)
    assert (summary.worst, summary.worst_where, summary.status) == (2.62, "ff_hot", "met")


def test_missed_and_stretch():
    row = Row("pd", "pdcurrent.idd_pd_ua", max=2, stretch=True)
    assert summarise(row, [(2.5, "ff_hot", "x")]).status == "missed (stretch)"
    assert summarise(Row("nf", "noise.nf_db", max=7), [(6.9, "tt", "x"), (7.1, "ss_hot", "x")]).status == "missed"


def test_sources(signoff_run):
    run_data = read_signoff(signoff_run)
    found = by_name(summaries(rows(), run_data))
    # bias is a schematic in the sparam runs, so the sign-off calls them schematic
    assert found["gain"].source == "schematic"
    assert found["nf"].source == "extracted"
    assert found["step"].source == "schematic"
    assert found["logic_bench"].source == "logic"
    assert source_of(run_data, Row("model_agreement", "model.gain_error_db"), [(0.1, "tt", "x")]) == "model"


def test_unmeasured_rows_are_marked(signoff_run):
    found = summaries(rows(), read_signoff(signoff_run))
    model = by_name(found)["model_agreement"]
    assert not model.measured and model.status == NOT_MEASURED
    text = "\n".join(row_table(found, "sign-off 2026-12-23"))
    line = text.split("Model against transistors")[1].split("* -")[0]
    print(line)
    assert NOT_MEASURED in line
    assert "sign-off 2026-12-23" not in line


def test_resistive_rows_are_quoted_with_their_run():
    gain = Row("gain", "sparam.gain_db", "Gain at code 0", "dB", min=10)
    step = Row("step", "steps.step_db", "Each step", "dB", min=2.4, max=3.6)
    found = [summarise(gain, [(11.3, "ff_hot", "x"), (14.5, "tt", "x")]),
             summarise(step, [(2.9, "tt", "x")])]
    for summary in found:
        summary.source = "extracted"
    rc = summarise(Row("rc_gain", "sparam.gain_db", "Gain, R", "dB", min=10),
                   [(9.93, "ff_hot", "x"), (13.1, "tt", "x")])
    rc.source = "extracted"
    quoted = quote_resistive(found, [rc], "arofe_rc 2026-12-24")

    # the quoted row keeps its own name and limit, and takes the figures, status and run of the R row
    assert quoted[0].row is gain
    assert (quoted[0].worst, quoted[0].worst_where, quoted[0].status) == (9.93, "ff_hot", "missed")
    assert (quoted[0].source, quoted[0].run) == ("extracted with R", "arofe_rc 2026-12-24")
    assert quoted[1] is found[1]
    text = "\n".join(row_table(quoted, "arofe 2026-12-24"))
    line = text.split("(``gain``)")[1].split("* -")[0]
    print(line)
    assert "arofe_rc 2026-12-24" in line and "missed" in line and "11.3" not in line


def test_quoted_row_with_another_limit_fails():
    found = [summarise(Row("nf", "noise.nf_db", unit="dB", max=7), [(6.8, "tt", "x")])]
    rc = summarise(Row("rc_nf", "noise.nf_db", unit="dB", max=9), [(8.8, "tt", "x")])
    with pytest.raises(ValueError, match="must keep its limit"):
        quote_resistive(found, [rc], "arofe_rc 2026-12-24")


def test_quoted_row_missing_from_the_resistance_run_fails():
    found = [summarise(Row("s11", "sparam.s11_db", unit="dB", max=-7), [(-8.0, "tt", "x")])]
    with pytest.raises(ValueError, match="no row rc_s11"):
        quote_resistive(found, [], "arofe_rc 2026-12-24")


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError, match="values.csv"):
        read_signoff(tmp_path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    good = (CASES / "datasheet_values.csv").read_text()
    for text, message in ((good.replace("17.56", "17.5.6"), "line 4: garbled value"),
                          (good.replace("nf,ff_hot,6.33,dB,schematic", "nf,ff_hot,6.33"), "line 10"),
                          (good.replace(",netlist", ""), "header"),
                          (good.splitlines()[0] + "\n", "no values"),
                          (good.replace("4.80", "nan"), "non-finite")):
        path.write_text(text)
        with pytest.raises(ValueError, match=message):
            read_values(path)


def test_report_checks(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "FAIL", "checks": {"spec": ')
    with pytest.raises(ValueError, match="not JSON"):
        read_report(path)
    report = json.loads((CASES / "datasheet_report.json").read_text())
    path.write_text(json.dumps(report | {"verdict": "PARTIAL"}))
    with pytest.raises(ValueError, match="not a whole sign-off run"):
        read_report(path)
    path.write_text(json.dumps(report | {"checks": {}}))
    with pytest.raises(ValueError, match="no spec check"):
        read_report(path)


def test_values_from_another_run_fail():
    values = read_values(CASES / "datasheet_values.csv")
    report = json.loads((CASES / "datasheet_report.json").read_text())
    check_same_run(values, report, "case")
    report["figures"]["spec.nf"]["value"] = 6.1
    with pytest.raises(ValueError, match="different runs"):
        check_same_run(values, report, "case")


def test_unknown_row_fails(signoff_run):
    path = signoff_run / "spec" / "values.csv"
    path.write_text(path.read_text() + "retired_row,tt,1.0,dB,schematic\n")
    with pytest.raises(ValueError, match="retired_row"):
        summaries(rows(), read_signoff(signoff_run))


def sparam_log(gains, s11s, mhz=(950, 1550, 2150)):
    lines = []
    for frequency, gain, s11 in zip(mhz, gains, s11s):
        lines += [f"at {frequency} MHz", f"gain_db = {gain}", f"s11_db = {s11}"]
    return figures_by_frequency("\n".join(lines))


def sweep_corner():
    freq = np.linspace(950e6, 2150e6, 121)
    gain = 15.4 - 0.5 * ((freq - 950e6) / 1200e6) ** 2
    s11 = -9.0 + 1.4 * (freq - 950e6) / 1200e6
    return Corner("tt", freq, np.vstack([gain - 3 * code for code in range(8)]), np.vstack([s11] * 8))


def test_sweep_agrees_with_sparam():
    corner = sweep_corner()
    at = [0, 60, 120]
    check_sweep_against(sparam_log(corner.gain[0][at], corner.s11[0][at]), corner)

    # 0.05 dB off at one point, on either figure
    gains, s11s = corner.gain[0][at].copy(), corner.s11[0][at].copy()
    gains[1] += 0.05
    with pytest.raises(ValueError, match="gain_db differs .* 0.050 dB at 1550 MHz"):
        check_sweep_against(sparam_log(gains, corner.s11[0][at]), corner)
    s11s[2] -= 0.05
    with pytest.raises(ValueError, match="s11_db differs .* at 2150 MHz"):
        check_sweep_against(sparam_log(corner.gain[0][at], s11s), corner)


def test_sweep_off_the_bench_grid_fails():
    corner = sweep_corner()
    table = sparam_log([15.4, 15.3, 15.0], [-9, -8, -7.6], mhz=(950, 1555, 2150))
    with pytest.raises(ValueError, match="misses 1555 MHz"):
        check_sweep_against(table, corner)


def test_signoff_agrees_with_sparam(signoff_run):
    run_data = read_signoff(signoff_run)
    check_signoff_against(sparam_log([15.30, 14.93], [-9, -8], mhz=(950, 2150)), run_data)

    # the same values at swapped frequencies mean a changed design
    with pytest.raises(ValueError, match="design has changed"):
        check_signoff_against(sparam_log([14.93, 15.30], [-9, -8], mhz=(950, 2150)), run_data)
    with pytest.raises(ValueError, match="design has changed"):
        check_signoff_against(sparam_log([15.30, 14.93, 15.1], [-9, -8, -8], mhz=(950, 1550, 2150)), run_data)


def test_signoff_check_reads_the_row_named(signoff_run):
    run_data = read_signoff(signoff_run)

    # nf holds no tt gain, so it cannot agree with any sparam run
    with pytest.raises(ValueError, match="design has changed"):
        check_signoff_against(sparam_log([15.30, 14.93], [-9, -8], mhz=(950, 2150)), run_data, row="nf")


def test_wake_settings(tmp_path):
    settings = wake_settings("signoff/arofe.toml", ROOT)
    print(settings)
    assert settings == {"freq": 950e6, "t0": 50.5e-9, "cycles": 95, "final_windows": 4, "hop": 10e-9,
                        "tol_db": 0.5}
    (tmp_path / "bare.toml").write_text('[[bench]]\nname = "wake"\ndeck = "benches/wake.spice"\n')
    with pytest.raises(ValueError, match="no wake bench"):
        wake_settings("bare.toml", tmp_path)
    (tmp_path / "short.toml").write_text('[[bench]]\nname = "wake"\npost = "python3 -m arofe.settle x --t0 50n"\n')
    with pytest.raises(ValueError, match="lacks --freq, --cycles"):
        wake_settings("short.toml", tmp_path)


@pytest.mark.parametrize("resistive", [None, (np.array([950.0, 2150.0]), np.array([14.0, 13.0]),
                                                np.array([-9.0, -8.0]))])
def test_gain_plot_is_small_and_marked(tmp_path, resistive):
    path = tmp_path / "gain.png"
    plot_gain_s11(path, sweep_corner(), resistive)
    data = path.read_bytes()
    print(f"{len(data)} bytes")
    assert data.startswith(b"\x89PNG") and len(data) < 100_000
    assert b"Generated by make datasheet" in data


def test_wake_plot_checks_the_printed_figure(tmp_path):
    # a 950 MHz tone that steps from 1 mV to 20 mV at 400 ns
    time = uneven_time(1.65e-6, 20e-12)
    amplitude = np.where(time < 400e-9, 1e-3, 20e-3)
    pd = np.where(time < 50e-9, 1.8, 0.0)
    signals = {"outd": amplitude * np.sin(2 * np.pi * 950e6 * time), "v(pd)": pd,
               "v(ok)": np.where(time < 80e-9, 0.0, 1.8), "v(ready)": np.where(time < 600e-9, 0.0, 1.8)}
    settings = wake_settings("signoff/arofe.toml", ROOT)

    # the 100 ns window ending at 490.5 ns still holds 9.5 ns of the small tone, the next one none
    settle = plot_wake(tmp_path / "wake.png", time, signals, settings, 0.44)
    print(f"settled after {settle * 1e6:.3f} us")
    assert settle == pytest.approx(0.44e-6, abs=1e-9)
    assert (tmp_path / "wake.png").stat().st_size < 100_000
    with pytest.raises(ValueError, match="printed settle_us = 0.45"):
        plot_wake(tmp_path / "wake.png", time, signals, settings, 0.45)


@pytest.mark.parametrize("status, printed, passes", [
    (0, "row rc_gain, met: 12.97 dB (at least 10) at tt\n", True),
    (1, "row rc_nf, missed: 8.06 dB (at most 7) at tt\n", True),
    (1, "sparam tt: gain_db=12.974..13.984\n", False),
    (2, "row rc_nf, missed: 8.06 dB (at most 7) at tt\n", False),
])
def test_curve_runs_take_missed_rows_only(monkeypatch, tmp_path, status, printed, passes):
    def fake_run(command, **options):
        return subprocess.CompletedProcess(command, status, stdout=printed)
    monkeypatch.setattr(subprocess, "run", fake_run)
    if passes:
        run_curves(tmp_path, 1, "signoff/arofe_rc.toml", ["sparam", "noise"])
    else:
        with pytest.raises(ChildProcessError):
            run_curves(tmp_path, 1, "signoff/arofe_rc.toml", ["sparam", "noise"])
