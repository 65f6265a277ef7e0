# Parallel fingers merged: the lines written, and ngspice's answer on both netlists

import os
import re
import shutil
import subprocess

import pytest

from arofe import merge, number
from conftest import CASES

CASE = CASES / "merge_fingers.spice"


def words_of(line):
    words = line.split()
    return words[:6], dict(word.split("=") for word in words[6:])


def test_groups():
    merged = merge.merge_lines(CASE.read_text().splitlines())
    devices = [line for line in merged if line.startswith("X") and "fet" in line]
    # four wide NMOS fingers, the narrow NMOS and two PMOS fingers make three devices
    assert len(devices) == 3
    wide = [line for line in devices if "w=10" in line and "nfet" in line]
    nets, parameters = words_of(wide[0])
    assert nets[1:5] == ["out", "in", "tail", "vss"]
    assert parameters["m"] == "4" and parameters["mult"] == "4"
    # drain areas: out side of each finger, after turning X1 and X3 round
    assert float(parameters["ad"]) == pytest.approx((1.65 + 1.65 + 1.65 + 1.65) / 4)
    assert float(parameters["as"]) == pytest.approx((3.1 + 1.65 + 1.65 + 3.1) / 4)
    assert float(parameters["ps"]) == pytest.approx((20.62 + 10.33 + 10.33 + 20.62) / 4)
    narrow = [line for line in devices if "w=3" in line]
    assert len(narrow) == 1 and "m=" not in narrow[0]
    pmos = [line for line in devices if "pfet" in line]
    nets, parameters = words_of(pmos[0])
    assert parameters["m"] == "2"
    assert float(parameters["ad"]) + float(parameters["as"]) == pytest.approx((1.45 + 2.9 + 2.9 + 1.45) / 2)


def test_other_lines_kept():
    lines = CASE.read_text().splitlines()
    merged = merge.merge_lines(lines)
    kept = [line for line in lines if not merge.parse_instance(line, 0)]
    assert [line for line in merged if not re.search(r"_[np]fet_", line)] == kept
    assert merge.count_transistors(merged) == merge.count_transistors(lines) == 7


def test_scale_letters():
    assert number("1.07734k") == pytest.approx(1077.34)
    assert number("2meg") == pytest.approx(2e6)
    assert number("3.1") == pytest.approx(3.1)
    with pytest.raises(ValueError):
        number("3.1x")


@pytest.mark.parametrize("line", [
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15 m=2",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15 nf=2",
    "X0 a b c sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=10 l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=one w=10 l=0.15",
    "X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 w=3 l=0.15",
])
def test_refused(line):
    with pytest.raises(merge.MergeError):
        merge.merge_lines([".subckt x a b c d", line, ".ends x"])


def test_continuation_refused():
    with pytest.raises(merge.MergeError):
        merge.merge_lines(["X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1", "+ as=1 ps=1 w=10 l=0.15"])


def test_cli(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge.main([str(CASE), "-o", str(out)]) == 0
    assert merge.count_transistors(out.read_text().splitlines()) == 7
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=10 l=0.15 m=2\n")
    assert merge.main([str(bad), "-o", str(tmp_path / "never.spice")]) == 1
    assert not (tmp_path / "never.spice").exists()
    assert merge.main([str(tmp_path / "missing.spice"), "-o", str(out)]) == 1


def simulate(tmp_path, netlist, name):
    """Return the drain current at the operating point and the input admittance at 1 GHz."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = f"{kit}/sky130A/libs.tech/ngspice/sky130.lib.spice"
    deck = tmp_path / f"{name}.spice"
    deck.write_text(f"""merged fingers, {name}
.lib {library} tt
{netlist}
vdd vdd 0 1.8
vin gate 0 dc 0.8 ac 1
rin gate in 10
vbias bias 0 1.0
xdut in out bias vdd 0 fingers
vout out 0 0.9
.control
op
print -i(vout)
ac lin 1 1g 1g
print real(i(vin)) imag(i(vin))
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = [float(value) for value in re.findall(r"^\S+ = (\S+)$", done.stdout, re.MULTILINE)]
    assert len(values) == 3, done.stdout[-2000:]
    return values


def test_same_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    lines = CASE.read_text().splitlines()
    fingers = simulate(tmp_path, "\n".join(lines), "fingers")
    merged = simulate(tmp_path, "\n".join(merge.merge_lines(lines)), "merged")
    print(f"fingers {fingers}, merged {merged}")
    assert abs(fingers[0]) > 1e-4 and abs(fingers[2]) > 1e-6
    for one, other in zip(fingers, merged):
        assert other == pytest.approx(one, rel=1e-6)
