# Wake-up settling tests

import numpy as np
import pytest

from arofe.settle import DeadChain, settle_time
from conftest import figures, uneven_time

FREQ = 950e6
T0 = 100e-9
TAU = 60e-9
STOP = 1.4e-6
WINDOW = 16 / FREQ


def envelope_signal(time, amplitude, shape):
    """Return a 950 MHz tone whose envelope follows shape(t - T0) after T0 and is zero before."""
    after = np.clip(time - T0, 0, None)
    envelope = np.where(time > T0, amplitude * shape(after), 0.0)
    return envelope * np.sin(2 * np.pi * FREQ * time + 0.4)


def rising(after):
    return 1 - np.exp(-after / TAU)


def falling(after):
    return 1 + 0.5 * np.exp(-after / TAU)


def crossing(tol_db, shape):
    """Return the time after T0 at which the envelope enters the band for good."""
    if shape is rising:
        return TAU * np.log(1 / (1 - 10 ** (-tol_db / 20)))
    return TAU * np.log(0.5 / (10 ** (tol_db / 20) - 1))


@pytest.mark.parametrize("shape", [rising, falling])
@pytest.mark.parametrize("tol_db", [0.5, 1.0])
def test_exponential_envelope(shape, tol_db):
    time = uneven_time(STOP, 20e-12)
    result = settle_time(time, envelope_signal(time, 0.2, shape), FREQ, T0, tol_db)
    expected = crossing(tol_db, shape)
    print(f"{shape.__name__} {tol_db} dB: {result.settle * 1e9:.2f} ns, "
          f"expected {expected * 1e9:.2f} ns")
    assert result.final == pytest.approx(0.2, rel=1e-3)
    assert abs(result.settle - expected) <= WINDOW
    assert result.ends[0] == pytest.approx(T0 + WINDOW)


def test_cycles_and_cli(cli, write_raw):
    time = uneven_time(STOP, 20e-12, seed=4)
    signal = envelope_signal(time, 0.05, rising)
    path = write_raw("wake.raw", [("Transient Analysis", [
        ("time", "time", time), ("v(outp)", "voltage", signal / 2),
        ("v(outn)", "voltage", -signal / 2)])])
    expected = crossing(0.5, rising)
    for cycles in (8, 16, 32):
        done = cli("settle", path, "--signal", "v(outp)-v(outn)", "--freq", FREQ,
                   "--t0", T0, "--cycles", cycles)
        assert done.returncode == 0, done.stderr
        value, = figures(done.stdout, "settle_us")
        print(f"{cycles} cycles: {value} us")
        assert abs(value * 1e-6 - expected) <= cycles / FREQ + 1e-10


def test_already_settled():
    time = uneven_time(STOP, 20e-12)
    result = settle_time(time, envelope_signal(time, 0.2, np.ones_like), FREQ, T0)
    assert result.settle == 0.0


def test_dead_chain(cli, write_raw):
    time = uneven_time(STOP, 20e-12)
    signal = envelope_signal(time, 5e-5, rising)
    with pytest.raises(DeadChain):
        settle_time(time, signal, FREQ, T0)
    path = write_raw("dead.raw", [("Transient Analysis", [("time", "time", time),
                                                         ("outd", "voltage", signal)])])
    done = cli("settle", path, "--signal", "outd", "--freq", FREQ, "--t0", T0)
    assert done.returncode != 0 and done.stdout == ""
    assert "not settled" in done.stderr

    # pass the same run with a lower floor
    done = cli("settle", path, "--signal", "outd", "--freq", FREQ, "--t0", T0,
               "--floor", 1e-5, "--figure", "wake_us")
    assert done.returncode == 0, done.stderr
    value, = figures(done.stdout, "wake_us")
    assert abs(value * 1e-6 - crossing(0.5, rising)) <= WINDOW


def test_refuses_unsettled_or_short_runs():
    time = uneven_time(STOP, 20e-12)
    late_jump = envelope_signal(
        time, 0.2, lambda after: np.where(after > STOP - T0 - 3 * WINDOW, 1.5, 1.0))
    with pytest.raises(ValueError, match="last window"):
        settle_time(time, late_jump, FREQ, T0)
    with pytest.raises(ValueError, match="windows"):
        settle_time(time, envelope_signal(time, 0.2, rising), FREQ, STOP - 10 * WINDOW)


def test_final_windows_sets_the_reference():
    # the tone steps from 1 to 0.5 halfway; four final windows see only the low part
    freq = 1e9
    time = np.arange(0, 200e-9, 0.02e-9)
    amplitude = np.where(time < 100e-9, 1.0, 0.5)
    signal = amplitude * np.sin(2 * np.pi * freq * time)
    result = settle_time(time, signal, freq, 0.0, cycles=10, final_windows=4)
    assert result.final == pytest.approx(0.5, rel=1e-3)
    assert result.settle == pytest.approx(100e-9, abs=1e-9)
    with pytest.raises(ValueError):
        settle_time(time, signal, freq, 0.0, cycles=10, final_windows=0)


@pytest.mark.parametrize("hop, expected", [(2e-9, 108e-9), (5e-9, 105e-9), (None, 100e-9)])
def test_hop_sets_the_resolution(hop, expected):
    # the tone doubles at 100 ns; a 10 ns window with more than 1.12 ns of the low part is outside 0.5 dB
    freq = 1e9
    time = np.arange(0, 300e-9, 0.02e-9)
    amplitude = np.where(time < 100e-9, 0.5, 1.0)
    signal = amplitude * np.sin(2 * np.pi * freq * time)
    result = settle_time(time, signal, freq, 0.0, cycles=10, final_windows=4, hop=hop)
    print(f"hop {hop}: {result.settle * 1e9:.3f} ns, expected {expected * 1e9:.0f} ns")
    assert result.final == pytest.approx(1.0, rel=1e-3)
    assert result.settle == pytest.approx(expected, abs=1e-11)


def test_hop_on_the_command_line(cli, write_raw):
    time = uneven_time(STOP, 20e-12, seed=7)
    signal = envelope_signal(time, 0.05, rising)
    path = write_raw("wake.raw", [("Transient Analysis", [("time", "time", time),
                                                         ("outd", "voltage", signal)])])
    expected = crossing(0.5, rising)
    done = cli("settle", path, "--signal", "outd", "--freq", FREQ, "--t0", T0,
               "--cycles", 95, "--final-windows", 4, "--hop", "10n")
    assert done.returncode == 0, done.stderr
    value, = figures(done.stdout, "settle_us")
    print(f"95 cycles, 10 ns hop: {value} us, crossing at {expected * 1e6:.4f} us")
    assert expected <= value * 1e-6 <= expected + 95 / FREQ + 10e-9


@pytest.mark.parametrize("hop", [0.0, -1e-9, 20e-9])
def test_hop_out_of_range(hop):
    time = uneven_time(STOP, 20e-12)
    with pytest.raises(ValueError, match="hop"):
        settle_time(time, envelope_signal(time, 0.2, rising), FREQ, T0, hop=hop)
