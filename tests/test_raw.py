# Raw reader tests

import shutil
import subprocess

import numpy as np
import pytest

from arofe import raw
from conftest import CASES, raw_bytes

RC = 1e-9
STEP_AT = 1e-9


def check_rc(plots):
    """Check both plots of the RC deck against the analytic low-pass."""
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    tran, ac = plots
    assert tran.flags == ("real",) and ac.flags == ("complex",)
    assert tran.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert ac.names == ["frequency", "v(out)"]

    # compare the step response after the edge
    time = tran.scale
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(8e-9)
    late = time > STEP_AT + 0.5e-9
    expected = 1 - np.exp(-(time[late] - STEP_AT) / RC)
    assert np.max(np.abs(tran["v(out)"][late] - expected)) < 0.01
    assert np.all(tran["in"][late] == pytest.approx(1.0))
    assert np.all(np.isreal(tran["i(v1)"]))

    # compare the AC response
    freq = ac.scale
    assert freq.dtype == float and freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(1e10)
    expected = 1 / (1 + 2j * np.pi * freq * RC)
    assert np.max(np.abs(ac["out"] - expected)) < 1e-9


@pytest.fixture(scope="module")
def rc_files(tmp_path_factory):
    """Run the RC deck once, since waveform files are not kept in the repository."""
    folder = tmp_path_factory.mktemp("rc_reader")
    ngspice = shutil.which("ngspice") or "/usr/local/bin/ngspice"
    if not shutil.which(ngspice):
        pytest.fail("ngspice is not installed, so the reader cannot be checked on its files")
    shutil.copy(CASES / "rc_reader.cir", folder)
    print("running ngspice on rc_reader.cir")
    done = subprocess.run([ngspice, "-b", "rc_reader.cir"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_ngspice_files(rc_files):
    binary = raw.read(rc_files / "rc_reader_bin.raw")
    ascii = raw.read(rc_files / "rc_reader_ascii.raw")
    check_rc(binary)
    check_rc(ascii)
    for left, right in zip(binary, ascii):
        for name in left.names:
            assert np.allclose(left[name], right[name], rtol=1e-13, atol=1e-300)


def test_hand_written_file():
    tran, ac = raw.read(CASES / "two_plots.txt")
    assert tran.title.startswith("hand-written")
    assert list(tran.scale) == [0.0, 1e-9, 3e-9]
    assert list(tran["v(outp)"]) == [0.125, 0.25, -1.0]
    assert list(tran["outd"]) == [-0.5, 0.75, 2.0]
    assert list(ac.scale) == [950e6, 2150e6]
    assert list(ac["v(out)"]) == [0.3 - 0.4j, -0.001 + 2j]


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_round_trip(write_raw, binary):
    time = np.linspace(0, 1e-9, 11)
    freq = np.array([950e6, 1550e6, 2150e6])
    gain = np.array([0.5 + 0.25j, -1.5e-3 + 2j, 3.0 - 0j])
    path = write_raw("trip.raw", [
        ("Transient Analysis", [("time", "time", time), ("v(a)", "voltage", np.sin(time * 1e9)),
                                ("b", "voltage", -time)]),
        ("AC Analysis", [("frequency", "frequency", freq), ("v(out)", "voltage", gain)]),
    ], binary)
    tran, ac = raw.read(path)
    assert np.allclose(tran.scale, time, rtol=1e-14)
    assert np.allclose(tran["a"], np.sin(time * 1e9), rtol=1e-14)
    assert np.allclose(tran["v(a)-b"], np.sin(time * 1e9) + time, rtol=1e-14)
    assert np.allclose(ac["v(out)"], gain, rtol=1e-14)
    assert ac.is_complex and not tran.is_complex
    with pytest.raises(KeyError):
        tran.vector("v(missing)")


def simple_file(binary):
    time = np.linspace(0, 1e-9, 5)
    return raw_bytes([("Transient Analysis", [("time", "time", time),
                                               ("v(out)", "voltage", 1 + time * 1e9)])], binary)


@pytest.mark.parametrize("garbled", ["1.0e-0x3", "nan", "1.0.0", "", "1_0"])
def test_garbled_ascii_value(garbled):
    data = simple_file(False).decode()
    lines = data.splitlines(keepends=True)
    index = lines.index("\t1.500000000000000e+00\n")
    lines[index] = f"\t{garbled}\n"
    with pytest.raises(raw.RawError):
        raw.parse("".join(lines).encode())


def test_garbled_complex_value():
    data = raw_bytes([("AC Analysis", [("frequency", "frequency", np.array([1e9, 2e9])),
                                        ("v(out)", "voltage", np.array([1 + 1j, 2 - 1j]))])],
                     binary=False)
    with pytest.raises(raw.RawError, match="complex"):
        raw.parse(data.replace(b"2.000000000000000e+00,-1", b"2.000000000000000e+00;-1"))


def test_non_finite_binary_value():
    data = bytearray(simple_file(True))
    data[-8:] = np.array([np.inf]).tobytes()
    with pytest.raises(raw.RawError, match="non-finite"):
        raw.parse(bytes(data))


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_truncated_file(binary):
    data = simple_file(binary)
    assert len(raw.parse(data)[0]) == 5
    header_end = data.index(b"Binary:\n" if binary else b"Values:\n")

    # cut at least one data character, since ascii points end in a blank line
    for cut in sorted({2, 3, 8, 9, 17, len(data) - header_end - 8, len(data) - header_end}):
        with pytest.raises(raw.RawError):
            raw.parse(data[:-cut])


def test_truncated_ngspice_files(rc_files):
    for name in ("rc_reader_bin.raw", "rc_reader_ascii.raw"):
        data = (rc_files / name).read_bytes()
        last = 1 if name.endswith("bin.raw") else 2
        for cut in (last, 7, 100, len(data) // 2, len(data) - 40):
            with pytest.raises(raw.RawError):
                raw.parse(data[:-cut], name)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
@pytest.mark.parametrize("count", [4, 6])
def test_wrong_point_count(binary, count):
    data = simple_file(binary).replace(b"No. Points: 5", f"No. Points: {count}".encode())
    with pytest.raises(raw.RawError, match="point|truncated"):
        raw.parse(data)


@pytest.mark.parametrize("flags", ["real bogus", "complex real", "", "unpadded real"])
def test_bad_flags(flags):
    data = simple_file(True).replace(b"Flags: real", f"Flags: {flags}".encode())
    with pytest.raises(raw.RawError, match="flag"):
        raw.parse(data)


def test_bad_header_lines():
    data = simple_file(False)
    for old, new in ((b"No. Variables: 2", b"No. Variables: two"),
                     (b"Plotname:", b"Plot name:"),
                     (b"\t1\tv(out)", b"\t2\tv(out)"),
                     (b"Date:", b"Date")):
        with pytest.raises(raw.RawError):
            raw.parse(data.replace(old, new))
    with pytest.raises(raw.RawError, match="empty"):
        raw.parse(b"")


def test_missing_file(tmp_path):
    with pytest.raises(raw.RawError, match="cannot read"):
        raw.read(tmp_path / "none.raw")


def test_cli_errors(cli, write_raw, tmp_path):
    time = np.linspace(0, 100e-9, 2001)
    good = write_raw("good.raw", [("Transient Analysis", [
        ("time", "time", time), ("v(out)", "voltage", np.cos(2 * np.pi * 1e9 * time))])])
    done = cli("tone", good, "--signal", "out", "--freq", 1e9, "--ref-amplitude", 1, "--start", 0)
    assert done.returncode == 0, done.stderr

    # fail on a missing file, a missing vector and a truncated file
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-100])
    for path, signal, message in ((tmp_path / "none.raw", "out", "cannot read"),
                                  (good, "v(nothere)", "nothere"),
                                  (cut, "out", "truncated")):
        done = cli("tone", path, "--signal", signal, "--freq", 1e9,
                   "--ref-amplitude", 1, "--start", 0)
        assert done.returncode != 0
        assert message in done.stderr
        assert done.stdout == ""
