# Two-tone IIP3 tests

import numpy as np
import pytest

from arofe.iip3 import iip3
from conftest import figures, uneven_time

LOW, HIGH = 960e6, 980e6
RESISTANCE = 50.0
STOP = 420e-9
START = 60e-9


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * RESISTANCE) / 1e-3)


def cubic_output(time, amplitude, a1, a3):
    tone = (amplitude * np.cos(2 * np.pi * LOW * time + 0.3)
            + amplitude * np.cos(2 * np.pi * HIGH * time - 1.1))
    return a1 * tone + a3 * tone ** 3


def tones_output(time, levels):
    """Sum of cosines at the two tones and both IM3 products, in that order."""
    freqs = [LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW]
    return sum(amplitude * np.cos(2 * np.pi * freq * time + 0.7 * index)
               for index, (freq, amplitude) in enumerate(zip(freqs, levels)))


@pytest.mark.parametrize("a3", [-40.0, 25.0])
@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_cubic_nonlinearity(tones, a3):
    a1, amplitude = 10.0, 0.01
    time = uneven_time(STOP, 10e-12)
    output = cubic_output(time, amplitude, a1, a3)
    result = iip3(time, output, tones, dbm(amplitude), START)

    # compare with the intercept of the cubic, 4/3 |a1/a3| squared volts
    exact = dbm(np.sqrt(4 / 3 * abs(a1 / a3)))
    print(f"a3 {a3}: IIP3 {result.iip3_dbm:.3f} dBm, exact {exact:.3f} dBm")
    assert result.iip3_dbm == pytest.approx(exact, abs=0.2)
    assert result.lower.iip3_dbm == pytest.approx(result.upper.iip3_dbm, abs=0.02)
    assert result.stop - result.start == pytest.approx(350e-9)

    # compare the tone levels with the cubic's own
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    im3 = abs(3 / 4 * a3 * amplitude ** 3)
    for side in (result.lower, result.upper):
        assert side.fund_dbv == pytest.approx(20 * np.log10(fundamental), abs=0.01)
        assert side.im3_dbv == pytest.approx(20 * np.log10(im3), abs=0.05)


# Each case gives the tone amplitudes (low, high, lower IM3, upper IM3), the
# expected IIP3 less Pin of each side, and the worst side.
UNEQUAL = {
    "lower worst": ((0.1, 0.05, 4e-4, 1e-4), 10 * np.log10(250), 10 * np.log10(500)),
    "upper worst": ((0.05, 0.1, 1e-4, 8e-4), 10 * np.log10(500), 10 * np.log10(125)),
}


@pytest.mark.parametrize("case", UNEQUAL)
@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_unequal_sides(case, tones):
    levels, lower, upper = UNEQUAL[case]
    time = uneven_time(STOP, 10e-12, seed=2)
    pin = -30.0
    result = iip3(time, tones_output(time, levels), tones, pin, START)
    print(f"{case}: lower {result.lower.iip3_dbm:.3f} dBm, upper {result.upper.iip3_dbm:.3f} dBm")
    assert result.lower.iip3_dbm == pytest.approx(pin + lower, abs=0.01)
    assert result.upper.iip3_dbm == pytest.approx(pin + upper, abs=0.01)
    assert result.iip3_dbm == pytest.approx(pin + min(lower, upper), abs=0.01)
    assert result.lower.im3_freq == pytest.approx(940e6)
    assert result.upper.im3_freq == pytest.approx(1000e6)


@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_cli(cli, write_raw, tones):
    levels, lower, upper = UNEQUAL["upper worst"]
    time = uneven_time(STOP, 10e-12, seed=3)
    output = tones_output(time, levels)
    path = write_raw("iip3.raw", [("Transient Analysis", [
        ("time", "time", time), ("v(outp)", "voltage", output / 2),
        ("v(outn)", "voltage", -output / 2), ("outd", "voltage", output)])])

    # read the deck's difference vector, then the difference of two nodes
    for signal, figure in (("outd", None), ("v(outp)-v(outn)", "iip3_worst")):
        args = ["--signal", signal, "--tones", *tones, "--pin-dbm", -25.5, "--start", START]
        if figure:
            args += ["--figure", figure]
        done = cli("iip3", path, *args)
        print(done.stderr)
        assert done.returncode == 0, done.stderr
        value, = figures(done.stdout, figure or "iip3_dbm")
        assert value == pytest.approx(-25.5 + upper, abs=0.01)


def test_refuses_bad_input(cli, write_raw):
    time = uneven_time(STOP, 10e-12)
    output = tones_output(time, (0.1, 0.1, 1e-4, 1e-4))
    with pytest.raises(ValueError):
        iip3(time, output, (LOW, LOW), -30, START)
    with pytest.raises(ValueError, match="whole"):
        iip3(time, output, (LOW, HIGH), -30, START, START + 75e-9)
    with pytest.raises(ValueError, match="no whole period"):
        iip3(time, output, (LOW, HIGH), -30, STOP - 40e-9)
    with pytest.raises(ValueError, match="floor"):
        iip3(time, tones_output(time, (0.1, 0.1, 0.0, 1e-4)), (LOW, HIGH), -30, START)

    path = write_raw("short.raw", [("Transient Analysis", [("time", "time", time),
                                                          ("outd", "voltage", output)])])
    done = cli("iip3", path, "--signal", "outd", "--tones", LOW, HIGH,
               "--pin-dbm", -30, "--start", STOP - 40e-9)
    assert done.returncode != 0 and done.stdout == ""
    assert "error" in done.stderr
