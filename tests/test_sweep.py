# Band sweep record tests

import numpy as np
import pytest

from arofe import raw, sweep
from arofe.sweep import centre_index, failures, read_corner, steps_db, worst_step

FREQS = np.linspace(950e6, 2150e6, 13)

# Steps of codes n to n + 1 (rows) at each frequency, all inside 2.4 to 3.6 dB but one.
STEPS = np.array([[2.90, 3.05, 3.21, 2.95, 3.00, 3.02, 3.04, 3.10, 3.00, 2.98, 2.97, 3.01, 3.03],
                  [3.12, 2.84, 2.97, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00],
                  [2.75, 3.33, 3.08, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00],
                  [3.46, 2.61, 3.02, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00],
                  [2.98, 3.17, 2.69, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.72],
                  [3.24, 2.93, 3.38, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00],
                  [2.81, 3.09, 2.87, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00, 3.00]])
THROUGH = np.linspace(15.4, 14.9, len(FREQS))
S11 = np.linspace(-9.0, -7.5, len(FREQS))


def gains(steps=STEPS):
    return np.vstack([THROUGH, THROUGH - np.cumsum(steps, axis=0)])


def write_corner(write_raw, folder, steps=STEPS, s11=S11, descending=False, codes=range(8)):
    """Write sweep_codeN.raw files as the sweep deck does, dB values in a complex AC plot."""
    order = slice(None, None, -1) if descending else slice(None)
    for code in codes:
        gain = gains(steps)[code]
        match = s11 if code == 0 else s11 - 5
        path = write_raw(f"{folder}/sweep_code{code}.raw", [("AC Analysis", [
            ("frequency", "frequency", FREQS[order]),
            ("gain", "voltage", (gain + 0j)[order]),
            ("s11", "voltage", (match + 0j)[order])])])
    (path.parent / "cells.spice").write_text(
        "* att_in, extracted by Magic\n.subckt att_in a b\n.ends\n* lna, extracted by Magic\n"
        ".subckt lna a b\n.ends\n* s2d\n.subckt s2d a b\n.ends\n")


@pytest.fixture
def corner_folder(tmp_path):
    def make(name):
        (tmp_path / name).mkdir()
        return tmp_path / name
    return make


def test_reads_gain_and_s11(write_raw, corner_folder):
    folder = corner_folder("tt")
    write_corner(write_raw, "tt", descending=True)
    corner = read_corner(folder)
    print(f"read {corner.gain.shape} gains at {corner.name}")
    assert corner.name == "tt"
    assert np.allclose(corner.freq, FREQS)
    assert np.allclose(corner.gain, gains(), atol=1e-12)
    assert np.allclose(steps_db(corner.gain), STEPS, atol=1e-9)
    assert np.allclose(corner.s11[0], S11)
    assert FREQS[centre_index(corner.freq)] == 1550e6


@pytest.mark.parametrize("flip", [False, True], ids=["high_step_late", "high_step_early"])
def test_worst_step_both_orders(flip):
    # a 3.72 dB step (0.12 dB past the limit) against a 2.61 dB one (0.21 dB inside)
    steps = STEPS[::-1] if flip else STEPS
    step, code, freq = worst_step(FREQS, gains(steps))
    print(f"worst step {step:.2f} dB at codes {code} to {code + 1}, {freq / 1e6:.0f} MHz")
    assert step == pytest.approx(3.72, abs=1e-9)
    assert code == (2 if flip else 4)
    assert freq == 2150e6


@pytest.mark.parametrize("low_first", [False, True])
def test_worst_step_low_side(low_first):
    # 2.45 dB is nearer its limit than 3.5 dB, wherever each one sits
    steps = np.full((7, len(FREQS)), 3.0)
    steps[1, 2], steps[5, 0] = (2.45, 3.5) if low_first else (3.5, 2.45)
    step, code, freq = worst_step(FREQS, gains(steps))
    assert step == pytest.approx(2.45)
    assert (code, freq) == ((1, 1150e6) if low_first else (5, 950e6))


def test_failures_listed(write_raw, corner_folder):
    s11 = S11.copy()
    s11[[3, 4]] = [-6.9, -6.5]
    folder = corner_folder("ff_hot")
    write_corner(write_raw, "ff_hot", s11=s11)
    found = failures(read_corner(folder))
    print("\n".join(found))
    assert len(found) == 2
    assert found[0].startswith("ff_hot: step from code 4 to 5")
    assert "1 of 13 points, worst 3.720 dB at 2150 MHz" in found[0]
    assert "S11 at code 0" in found[1] and "2 of 13 points, worst -6.500 dB at 1350 MHz" in found[1]


def test_no_failures_when_inside(write_raw, corner_folder):
    steps = STEPS.copy()
    steps[4, -1] = 3.0
    folder = corner_folder("tt")
    write_corner(write_raw, "tt", steps=steps)
    assert failures(read_corner(folder)) == []


def test_missing_code_fails(write_raw, corner_folder):
    folder = corner_folder("tt")
    write_corner(write_raw, "tt", codes=range(7))
    with pytest.raises(raw.RawError, match="sweep_code7.raw"):
        read_corner(folder)


def test_truncated_file_fails(write_raw, corner_folder):
    folder = corner_folder("tt")
    write_corner(write_raw, "tt")
    path = folder / "sweep_code3.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(raw.RawError, match="truncated"):
        read_corner(folder)


def test_complex_gain_fails(write_raw, corner_folder):
    folder = corner_folder("tt")
    write_corner(write_raw, "tt")
    write_raw("tt/sweep_code2.raw", [("AC Analysis", [
        ("frequency", "frequency", FREQS), ("gain", "voltage", gains()[2] * (1 + 0.1j)),
        ("s11", "voltage", S11 + 0j)])])
    with pytest.raises(ValueError, match="not a real dB value"):
        read_corner(folder)


def test_missing_netlist_record_fails(write_raw, corner_folder):
    folder = corner_folder("tt")
    write_corner(write_raw, "tt")
    (folder / "cells.spice").unlink()
    with pytest.raises(OSError, match="cells.spice"):
        read_corner(folder)


def test_grid_without_1550_fails():
    with pytest.raises(ValueError, match="1550 MHz"):
        centre_index(np.linspace(950e6, 2150e6, 12))


def test_cli_records_failures(cli, write_raw, corner_folder, tmp_path):
    for name in ("tt", "ss_cold"):
        corner_folder(name)
        write_corner(write_raw, name, steps=STEPS if name == "ss_cold" else np.full((7, 13), 3.0))
    rst, png = tmp_path / "sweep.rst", tmp_path / "sweep.png"
    done = cli("sweep", tmp_path, "--corners", "tt", "ss_cold", "--rst", rst, "--png", png)
    print(done.stdout, done.stderr)
    assert done.returncode == 1
    assert "1 failures" in done.stderr
    text = rst.read_text()
    assert "- ss_cold: step from code 4 to 5" in text
    assert "att_in and lna extracted and s2d from their schematics" in text
    assert 0 < png.stat().st_size < 100_000


def test_every_block_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* att_in, extracted by the project\n.subckt att_in a b\n.ends\n"
        "* lna, extracted by the project\n.subckt lna a b\n.ends\n")
    corner = sweep.Corner("tt", FREQS, np.zeros((8, len(FREQS))), np.zeros((8, len(FREQS))), "",
                          *sweep.netlist_cells(tmp_path))
    assert sweep.describe_netlists([corner]) == "every block (att_in, lna) extracted"
