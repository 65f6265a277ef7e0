# Single-tone gain tests

import numpy as np
import pytest

from arofe.tone import tone_gain_db
from conftest import figures, uneven_time

FREQ = 1550e6


def output(time, amplitude):
    """Return the tone with a DC offset and a third harmonic beside it."""
    return (0.2 + amplitude * np.cos(2 * np.pi * FREQ * time + 0.9)
            + 0.1 * amplitude * np.cos(6 * np.pi * FREQ * time))


@pytest.mark.parametrize("amplitude, reference, expected",
                         [(0.3, 0.6, -6.0206), (0.3, 0.15, 6.0206), (0.8, 0.08, 20.0)])
def test_known_amplitude(amplitude, reference, expected):
    time = uneven_time(203e-9, 8e-12)
    gain, stop = tone_gain_db(time, output(time, amplitude), FREQ, reference, 40e-9)
    print(f"amplitude {amplitude} against {reference}: {gain:.4f} dB")
    assert gain == pytest.approx(expected, abs=0.005)

    # use the longest whole number of periods
    periods = (stop - 40e-9) * FREQ
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert 203e-9 - stop < 1 / FREQ


def test_cli(cli, write_raw):
    time = uneven_time(203e-9, 8e-12, seed=5)
    path = write_raw("chain.raw", [("Transient Analysis", [("time", "time", time),
                                                          ("v(ifp)", "voltage", output(time, 0.12))])])
    done = cli("tone", path, "--signal", "ifp", "--freq", FREQ, "--ref-amplitude", 0.05,
               "--start", 40e-9)
    assert done.returncode == 0, done.stderr
    value, = figures(done.stdout, "gain_db")
    assert value == pytest.approx(20 * np.log10(0.12 / 0.05), abs=0.005)

    done = cli("tone", path, "--signal", "ifp", "--freq", FREQ, "--ref-amplitude", 0.05,
               "--start", 40e-9, "--figure", "chain_gain_db")
    assert figures(done.stdout, "chain_gain_db") == [value]


def test_refuses_bad_input():
    time = uneven_time(203e-9, 8e-12)
    with pytest.raises(ValueError, match="no whole period"):
        tone_gain_db(time, output(time, 0.3), FREQ, 0.6, 202.9e-9)
    with pytest.raises(ValueError, match="positive"):
        tone_gain_db(time, output(time, 0.3), FREQ, 0.0, 40e-9)
    with pytest.raises(ValueError, match="outside"):
        tone_gain_db(time, output(time, 0.3), FREQ, 0.6, -5e-9)
