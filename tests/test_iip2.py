# Two-tone IIP2 tests

import numpy as np
import pytest

from arofe.iip2 import iip2
from conftest import figures, uneven_time

LOW, HIGH = 1000e6, 1100e6
RESISTANCE = 50.0
STOP = 260e-9
START = 50e-9


def dbm(amplitude):
    return 10 * np.log10(amplitude ** 2 / (2 * RESISTANCE) / 1e-3)


def square_output(time, amplitude, a1, a2):
    tone = (amplitude * np.cos(2 * np.pi * LOW * time + 0.4)
            + amplitude * np.cos(2 * np.pi * HIGH * time - 1.3))
    return a1 * tone + a2 * tone ** 2


def tones_output(time, levels, first=LOW, second=HIGH):
    """Sum of cosines at the two tones, their sum and twice the first, in that order."""
    freqs = [first, second, first + second, 2 * first]
    return sum(amplitude * np.cos(2 * np.pi * freq * time + 0.9 * index)
               for index, (freq, amplitude) in enumerate(zip(freqs, levels)))


@pytest.mark.parametrize("a2", [-30.0, 12.0])
@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_square_law(tones, a2):
    a1, amplitude = 4.0, 0.01
    time = uneven_time(STOP, 10e-12)
    output = square_output(time, amplitude, a1, a2)
    products, start, stop = iip2(time, output, tones, dbm(amplitude), START)

    # both products give the intercept of the square law, |a1/a2| volts
    exact = dbm(abs(a1 / a2))
    for product in products:
        print(f"a2 {a2}, {product.name}: IIP2 {product.iip2_dbm:.3f} dBm, exact {exact:.3f} dBm")
        assert product.iip2_dbm == pytest.approx(exact, abs=0.05)
    assert stop - start == pytest.approx(210e-9)

    # compare the product levels with the square law's own
    total, harmonic = products
    assert total.freq == pytest.approx(2100e6)
    assert harmonic.freq == pytest.approx(2 * tones[0])
    assert total.im2_dbv == pytest.approx(20 * np.log10(abs(a2) * amplitude ** 2), abs=0.02)
    assert harmonic.im2_dbv == pytest.approx(20 * np.log10(abs(a2) * amplitude ** 2 / 2),
                                             abs=0.02)


# Each case gives the amplitudes (first tone, second tone, sum, harmonic of the
# first) and the expected IIP2 less Pin from the sum and from the harmonic.
UNEQUAL = {
    "sum worst": ((0.1, 0.1, 1e-3, 1e-4), 40.0, 60.0 - 20 * np.log10(2)),
    "harmonic worst": ((0.2, 0.05, 1e-4, 2e-3), 60.0, 40.0 - 20 * np.log10(2)),
}


@pytest.mark.parametrize("case", UNEQUAL)
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_each_product_by_its_definition(case, order):
    levels, total_db, harmonic_db = UNEQUAL[case]
    first, second = (LOW, HIGH) if order == "rising" else (HIGH, LOW)
    time = uneven_time(STOP, 10e-12, seed=2)
    pin = -30.0
    products, _, _ = iip2(time, tones_output(time, levels, first, second), (first, second),
                          pin, START)
    total, harmonic = products
    print(f"{case}, {order}: sum {total.iip2_dbm:.3f} dBm, harmonic {harmonic.iip2_dbm:.3f} dBm")
    assert total.iip2_dbm == pytest.approx(pin + total_db, abs=0.01)
    assert harmonic.iip2_dbm == pytest.approx(pin + harmonic_db, abs=0.01)


@pytest.mark.parametrize("tones", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_cli(cli, write_raw, tones):
    a1, a2, amplitude = 4.0, -30.0, 0.01
    time = uneven_time(STOP, 10e-12, seed=3)
    output = square_output(time, amplitude, a1, a2)
    path = write_raw("iip2.raw", [("Transient Analysis", [
        ("time", "time", time), ("v(outp)", "voltage", output / 2),
        ("v(outn)", "voltage", -output / 2), ("outd", "voltage", output)])])

    # read the deck's difference vector, then the difference of two nodes
    for signal, figure in (("outd", None), ("v(outp)-v(outn)", "iip2_rear_dbm")):
        args = ["--signal", signal, "--tones", *tones, "--pin-dbm", dbm(amplitude),
                "--start", START]
        if figure:
            args += ["--figure", figure]
        done = cli("iip2", path, *args)
        print(done.stderr)
        assert done.returncode == 0, done.stderr
        values = figures(done.stdout, figure or "iip2_dbm")
        assert len(values) == 2
        for value in values:
            assert value == pytest.approx(dbm(abs(a1 / a2)), abs=0.05)


def test_refuses_bad_input(cli, write_raw, tmp_path):
    time = uneven_time(STOP, 10e-12)
    output = tones_output(time, (0.1, 0.1, 1e-3, 1e-3))
    with pytest.raises(ValueError, match="distinct"):
        iip2(time, output, (LOW, LOW), -30, START)
    with pytest.raises(ValueError, match="no whole period"):
        iip2(time, output, (LOW, HIGH), -30, STOP - 5e-9)
    with pytest.raises(ValueError, match="floor"):
        iip2(time, tones_output(time, (0.1, 0.1, 0.0, 1e-3)), (LOW, HIGH), -30, START)
    with pytest.raises(ValueError, match="products"):
        iip2(time, output, (LOW, HIGH), -30, START, products=("difference",))

    # a raw file cut short in its values, and one with a garbled header
    path = write_raw("iip2.raw", [("Transient Analysis", [("time", "time", time),
                                                         ("outd", "voltage", output)])])
    data = path.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:len(data) // 2 + 3])
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    for bad in (cut, garbled):
        done = cli("iip2", bad, "--signal", "outd", "--tones", LOW, HIGH,
                   "--pin-dbm", -30, "--start", START)
        print(done.stderr)
        assert done.returncode != 0 and done.stdout == ""
        assert "error" in done.stderr
