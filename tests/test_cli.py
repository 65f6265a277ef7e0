# Command-line behaviour common to every extractor

import numpy as np
import pytest

from arofe import number
from conftest import uneven_time

ARGUMENTS = {
    "iip3": ["--signal", "{signal}", "--tones", "960meg", "980meg", "--pin-dbm", "-30",
             "--start", "50n"],
    "steps": ["--signal", "{signal}", "--codes", "2", "{raw}"],
    "settle": ["--signal", "{signal}", "--freq", "950meg", "--t0", "20n"],
    "tone": ["--signal", "{signal}", "--freq", "950meg", "--ref-amplitude", "1",
             "--start", "20n"],
}


def test_spice_numbers():
    assert number("60n") == 60e-9
    assert number("960meg") == 960e6
    assert number("2.15G") == 2.15e9
    assert number("-30") == -30.0
    assert number("1e-9") == 1e-9
    assert number(".5u") == 0.5e-6
    assert number("3m") == 3e-3
    for text in ("60x", "1e", "meg", "1..2", ""):
        with pytest.raises(ValueError):
            number(text)


@pytest.fixture
def files(write_raw):
    time = uneven_time(500e-9, 10e-12)
    tran = write_raw("tran.raw", [("Transient Analysis", [
        ("time", "time", time), ("v(out)", "voltage", 0.1 * np.cos(2 * np.pi * 950e6 * time))])])
    freq = np.array([950e6, 2150e6])
    ac = write_raw("ac.raw", [("AC Analysis", [
        ("frequency", "frequency", freq), ("v(out)", "voltage", np.full(2, 0.5 + 0j))])])
    return {"tran": tran, "ac": ac}


def command(module, raw, signal):
    args = [arg.format(raw=raw, signal=signal) for arg in ARGUMENTS[module]]
    if module == "steps":
        return args + [str(raw)]
    return [str(raw)] + args


@pytest.mark.parametrize("module", ARGUMENTS)
def test_errors_exit_non_zero(cli, files, tmp_path, module):
    raw = files["ac" if module == "steps" else "tran"]
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-20])
    for path, signal, message in ((tmp_path / "none.raw", "out", "cannot read"),
                                  (raw, "v(nothere)", "nothere"),
                                  (cut, "out", "truncated")):
        done = cli(module, *command(module, path, signal))
        print(module, path.name, signal, done.returncode, done.stderr.strip())
        assert done.returncode != 0
        assert message in done.stderr and "error" in done.stderr
        assert done.stdout == ""
