# Loop-gain, kick and netlist helpers

import numpy as np
import pytest

from arofe.kick import decay_ratio
from arofe.netlist import retarget, variant
from arofe.report import figures_by_frequency
from arofe.stability import loop_gain, margins

CELL = """* test cell
.subckt amp in out vdd vss
XM1 mid in vss vss nfet w=1 l=0.15
XC1 mid
+ out cap w=2 l=2
XR1 out vdd vss res w=1 l=2
.ends amp
.subckt top a b vdd vss
xamp a b vdd vss amp
.ends top
"""


def probe_runs(gm, r_driver, r_load, c_driver, freq):
    """Solve the two injections by hand on a loop: VCCS gm from the load side into the driver side."""
    omega = 2 * np.pi * freq
    y_driver = 1 / r_driver + 1j * omega * c_driver
    y_load = 1 / r_load
    runs = []
    for inject_v, inject_i in ((1, 0), (0, 1)):
        driver_v, return_v, probe_i = [], [], []
        for y in y_driver:
            matrix = np.array([[y, gm, 1], [0, y_load, -1], [1, -1, 0]], dtype=complex)
            x = np.linalg.solve(matrix, np.array([0, inject_i, inject_v], dtype=complex))
            driver_v.append(x[0])
            return_v.append(x[1])
            probe_i.append(x[2])
        runs.append((np.array(driver_v), np.array(return_v), np.array(probe_i)))
    return runs


def test_loop_gain_matches_hand_result():
    freq = np.logspace(6, 11, 200)
    voltage_run, current_run = probe_runs(0.01, 1000, 300, 1e-12, freq)
    expected = 0.01 / (1 / 1000 + 2j * np.pi * freq * 1e-12 + 1 / 300)
    assert np.allclose(loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_loop_gain_sign_of_positive_feedback():
    freq = np.array([1e6])
    voltage_run, current_run = probe_runs(-0.002, 500, 2000, 0.0, freq)
    assert loop_gain(voltage_run, current_run)[0].real == pytest.approx(-0.002 / (1 / 500 + 1 / 2000))


def test_margins_of_two_pole_loop():
    freq = np.logspace(6, 12, 4000)
    pole = 1e8
    gain = 100 / (1 + 1j * freq / pole) ** 2 / (1 + 1j * freq / 1e10)
    phase_margin, gain_margin, _ = margins(freq, gain)

    # unity crossing near 0.99 GHz: two poles give -168.6 deg, the third -5.7 deg more
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 + np.degrees(np.angle(gain[freq == crossing][0]))
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert 0 < phase_margin < 10
    assert gain_margin > 0


def test_gain_margin_between_grid_points():
    # three equal poles cross -180 deg at sqrt(3) times the pole, where |T| is A/8;
    # 40 points a decade as in the bench, so the crossing falls between points
    freq = np.logspace(6, 11, 201)
    for dc_gain in (2.0, 0.5):
        gain = dc_gain / (1 + 1j * freq / 1e8) ** 3
        _, gain_margin, notes = margins(freq, gain)
        print(f"A = {dc_gain}: gain margin {gain_margin:.3f} dB; {notes[-1]}")
        assert gain_margin == pytest.approx(20 * np.log10(8 / dc_gain), abs=0.02)


def test_margins_under_0_db_report_180():
    freq = np.logspace(6, 11, 100)
    phase_margin, _, notes = margins(freq, 0.5 / (1 + 1j * freq / 1e9))
    assert phase_margin == 180.0
    assert "180" in notes[0]


def test_margins_refuse_open_top():
    freq = np.logspace(6, 9, 100)
    with pytest.raises(ValueError):
        margins(freq, np.full(100, 10.0 + 0j))


def test_variant_splits_a_net():
    text = variant(CELL, "amp", "amp_probe", ["mid", "mid_return"], {"mid": ("mid_return", ["XC1"])})
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_probe in out vdd vss mid mid_return"
    assert "XM1 mid in vss vss nfet w=1 l=0.15" in lines
    assert "XC1 mid_return out cap w=2 l=2" in lines
    assert lines[-1] == ".ends amp_probe"


def test_variant_splits_by_model():
    # an extracted netlist numbers its devices, so the cut picks every cap on the net
    extracted = """.subckt amp in out vdd vss
X0 mid in vss vss nfet w=1 l=0.15
X1 mid out cap w=1 l=1
X2 out mid cap w=1 l=1
X3 in out cap w=1 l=1
Cw0 mid vss 1e-15
.ends amp
"""
    text = variant(extracted, "amp", "amp_probe", ["mid", "mid_return"], {"mid": ("mid_return", "cap")})
    lines = text.splitlines()
    assert "X0 mid in vss vss nfet w=1 l=0.15" in lines
    assert "X1 mid_return out cap w=1 l=1" in lines
    assert "X2 out mid_return cap w=1 l=1" in lines
    assert "X3 in out cap w=1 l=1" in lines
    assert "Cw0 mid vss 1e-15" in lines
    with pytest.raises(ValueError, match="no res on net mid"):
        variant(extracted, "amp", "amp_probe", ["mid", "mid_return"], {"mid": ("mid_return", "res")})


def test_variant_refuses_missing_net_and_instance():
    with pytest.raises(ValueError):
        variant(CELL, "amp", "amp_probe", ["nowhere"])
    with pytest.raises(ValueError):
        variant(CELL, "amp", "amp_probe", ["mid"], {"mid": ("mid_return", ["XC9"])})
    with pytest.raises(ValueError):
        variant(CELL, "nokit_cell", "copy", ["mid"])


def test_retarget_moves_instance():
    text = retarget(CELL, "top", "top_probe", "xamp", "amp_probe", ["m", "r"], ["m", "r"])
    assert text.splitlines()[0] == ".subckt top_probe a b vdd vss m r"
    assert "xamp a b vdd vss m r amp_probe" in text.splitlines()


def test_kick_ratio_of_known_ring():
    time = np.linspace(0, 20e-9, 20001)
    signal = 0.5 + np.where(time > 2e-9, 0.01 * np.exp(-(time - 2e-9) / 1e-9) * np.cos(2e10 * time), 0)
    ratio, peak = decay_ratio(time, signal)
    assert peak == pytest.approx(0.01, rel=0.05)
    assert ratio == pytest.approx(np.exp(-10), rel=0.3)


def test_kick_ratio_needs_a_kick():
    time = np.linspace(0, 20e-9, 2001)
    with pytest.raises(ValueError):
        decay_ratio(time, np.full_like(time, 0.7))


def test_report_reads_figures_by_frequency():
    text = "at 950 MHz\ngain_db = 14.5\ns11_db = -11\nat 1550 MHz\ngain_db = 13.0\n"
    table = figures_by_frequency(text)
    assert table[("gain_db", 950.0)] == 14.5
    assert table[("s11_db", 950.0)] == -11
    assert table[("gain_db", 1550.0)] == 13.0
    assert ("s11_db", 1550.0) not in table
