# Noise figure method against a matched pad

import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT

LOSS_DB = 6.0
T0 = 290.0
FIGURE = re.compile(r"^nf_db\s*=\s*(\S+)", re.MULTILINE)


def bench_control():
    """Return the noise bench's own control block, from .control to .endc."""
    text = (ROOT / "benches" / "noise.spice").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.MULTILINE | re.DOTALL)
    assert match, "benches/noise.spice has no control block"
    return match.group(0)


@pytest.mark.parametrize("celsius", [-20.0, 85.0])
def test_pad_noise_figure(tmp_path, celsius):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")

    # run the pad with the bench's formula at the circuit temperature
    deck = tmp_path / "pad.spice"
    deck.write_text((CASES / "noise_pad.spice").read_text()
                    + f".temp {celsius}\n" + bench_control() + ".end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    print(done.stdout[-2000:])
    assert done.returncode == 0, done.stderr
    values = [float(value) for value in FIGURE.findall(done.stdout)]
    assert len(values) == 13, f"expected 13 nf_db lines, found {len(values)}"

    # compare with F = 1 + (L - 1) T / T0
    loss = 10 ** (LOSS_DB / 10)
    kelvin = celsius + 273.15
    exact = 10 * np.log10(1 + (loss - 1) * kelvin / T0)
    print(f"{celsius} C: nf {min(values):.4f} to {max(values):.4f} dB, exact {exact:.4f} dB")
    for value in values:
        assert value == pytest.approx(exact, abs=0.05)
