# Attenuation step tests

import numpy as np
import pytest

from arofe.steps import collect, steps_db
from conftest import figures

FREQS = np.array([950e6, 1550e6, 2150e6])

# Steps of codes n to n + 1 (rows) at each frequency (columns), all unequal.
STEPS = np.array([[2.90, 3.05, 3.21],
                  [3.12, 2.84, 2.97],
                  [2.75, 3.33, 3.08],
                  [3.46, 2.61, 3.02],
                  [2.98, 3.17, 2.69],
                  [3.24, 2.93, 3.38],
                  [2.81, 3.09, 2.87]])
THROUGH = np.array([-1.1, -1.6, -2.3])
REFERENCE = np.array([0.5, 0.45, 0.62, 0.38, 0.51, 0.47, 0.55, 0.6])


def gains():
    """Return the gain of every code at every frequency, code 0 first."""
    return np.vstack([THROUGH, THROUGH - np.cumsum(STEPS, axis=0)])


def write_codes(write_raw, descending=()):
    """Write one AC file per code. Codes in `descending` list their frequencies high to low."""
    paths = []
    for code, gain in enumerate(gains()):
        reference = REFERENCE[code] * np.exp(1j * (0.2 + 0.1 * code)) * np.ones(len(FREQS))
        output = reference * 10 ** (gain / 20) * np.exp(-1j * FREQS / 1e9)
        order = slice(None, None, -1) if code in descending else slice(None)
        paths.append(write_raw(f"code{code}.raw", [("AC Analysis", [
            ("frequency", "frequency", FREQS[order]), ("v(outd)", "voltage", output[order]),
            ("v(vin)", "voltage", reference[order])])]))
    return paths


def test_steps_api(write_raw):
    freq, gain = collect(write_codes(write_raw), "outd", "v(vin)")
    assert np.allclose(freq, FREQS)
    assert np.allclose(gain, gains(), atol=1e-9)
    assert np.allclose(steps_db(gain), STEPS, atol=1e-9)


@pytest.mark.parametrize("descending", [(), (1, 3, 4, 7), tuple(range(8))],
                         ids=["rising", "mixed", "falling"])
def test_cli_frequency_order(cli, write_raw, descending):
    paths = write_codes(write_raw, descending)
    done = cli("steps", "--signal", "outd", "--ref", "vin", *paths)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout, "step_db")
    print(f"{len(values)} steps, first {values[:3]}")
    assert np.allclose(values, STEPS.ravel(), atol=1e-3)
    notes = [line for line in done.stderr.splitlines() if line.startswith("#")]
    assert notes[0] == "# codes 0 to 1 at 950.000 MHz"
    assert notes[5] == "# codes 1 to 2 at 2150.000 MHz"
    assert all("=" not in line for line in notes)


def test_cli_reversed_codes(cli, write_raw):
    paths = write_codes(write_raw)[::-1]
    done = cli("steps", "--signal", "outd", "--ref", "vin", *paths)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout, "step_db")
    assert np.allclose(values, -STEPS[::-1].ravel(), atol=1e-3)


def test_cli_without_reference(cli, write_raw):
    done = cli("steps", "--signal", "v(outd)", *write_codes(write_raw))
    assert done.returncode == 0, done.stderr
    ratio = 20 * np.log10(REFERENCE[:-1] / REFERENCE[1:])
    expected = STEPS + ratio[:, None]
    values = figures(done.stdout, "step_db")
    assert np.allclose(values, expected.ravel(), atol=1e-3)


def test_refuses_mismatched_input(cli, write_raw):
    paths = write_codes(write_raw)
    done = cli("steps", "--signal", "outd", *paths[:7])
    assert done.returncode != 0 and "7 raw files" in done.stderr

    # move one frequency of code 5
    paths[5] = write_raw("moved.raw", [("AC Analysis", [
        ("frequency", "frequency", FREQS * [1, 1.001, 1]),
        ("v(outd)", "voltage", np.ones(3, dtype=complex))])])
    done = cli("steps", "--signal", "outd", *paths)
    assert done.returncode != 0 and "frequencies differ" in done.stderr
    assert done.stdout == ""

    # name a missing reference vector
    done = cli("steps", "--signal", "outd", "--ref", "v(nothere)", *write_codes(write_raw))
    assert done.returncode != 0 and "nothere" in done.stderr
