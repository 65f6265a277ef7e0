# Operating-point bench tests

import pytest

from arofe.lnaop import (deck_figures, find_devices, probe_lines, rail_drops, rail_lines, rail_nodes,
                         read_groups, summarise)

GROUPS = read_groups("""# label cell model gate channel
m1   lna sky130_fd_pr__nfet_01v8 g1   cn vss current
mp   lna sky130_fd_pr__pfet_01v8 pb   d vdd
""")

SCHEMATIC = """.subckt lna in out ib pd vdd vss
XM1 cn g1 vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=80
XM2 d ib cn vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=80
XMP d pb vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=14
XR1 g1 fb vss sky130_fd_pr__res_high_po w=2.85 l=2.69
.ends lna
"""

# an extraction numbers the fingers and may swap drain and source
EXTRACTED = """.subckt lna in out ib pd vdd vss
X0 cn g1 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3.75 l=0.15
X1 vss g1 cn vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3.75 l=0.15
X2 cn rtop vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3.75 l=0.15
X3 vdd pb d vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
Cw0 g1 vss 1e-15
.ends lna
"""


def test_groups_read_with_current_flag():
    assert [group["label"] for group in GROUPS] == ["m1", "mp"]
    assert GROUPS[0]["current"] and not GROUPS[1]["current"]
    assert GROUPS[0]["channel"] == {"cn", "vss"}


@pytest.mark.parametrize("text", ["", "# only a comment\n", "m1 lna nfet g1 cn\n", "m1 lna nfet g1 cn vss maybe\n"])
def test_groups_refuse_bad_lines(text):
    with pytest.raises(ValueError):
        read_groups(text)


def test_devices_found_in_schematic_and_extraction():
    assert find_devices(SCHEMATIC, GROUPS[0]) == ["xm1"]
    assert find_devices(SCHEMATIC, GROUPS[1]) == ["xmp"]
    assert find_devices(EXTRACTED, GROUPS[0]) == ["x0", "x1"]
    assert find_devices(EXTRACTED, GROUPS[1]) == ["x3"]

# a resistance extraction gives each terminal a node of its own on the net
RESISTIVE = """.subckt lna in out ib pd vdd vss
X0 cn__label3xt0 g1__label1xt2 vss__label9xt4 vss__label9xt5 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15
X1 cn__label3xt1 rtop__label2xt0 vss__label9xt6 vss__label9xt7 sky130_fd_pr__nfet_01v8 w=3.75 l=0.15
X2 vdd__label8xt0 pb__label4xt0 d__label0xt3 vdd__label8xt1 sky130_fd_pr__pfet_01v8 w=5 l=0.15
X3 vdd__label8xt2 d__label0xt4 vss__label9xt8 sky130_fd_pr__res_high_po_2p85 l=1.82
Rw0 vss vss__label9xt4 0.1
.ends lna
"""


def test_devices_found_in_resistance_extraction():
    assert find_devices(RESISTIVE, GROUPS[0]) == ["x0"]
    assert find_devices(RESISTIVE, GROUPS[1]) == ["x2"]


def test_devices_refuse_an_empty_group():
    group = dict(GROUPS[0], gate="nowhere")
    with pytest.raises(ValueError, match="gate nowhere"):
        find_devices(EXTRACTED, group)


def test_probe_lines_name_the_device():
    lines = probe_lines(GROUPS[0], ["x0"])
    assert lines[0] == ("let margin = abs(@m.xdut.xlna.x0.msky130_fd_pr__nfet_01v8[vds]) - "
                        "abs(@m.xdut.xlna.x0.msky130_fd_pr__nfet_01v8[vdsat])")
    assert lines[1] == 'echo "margin m1 $&margin"'
    assert lines[2] == "let current = abs(@m.xdut.xlna.x0.msky130_fd_pr__nfet_01v8[id])"
    assert len(probe_lines(GROUPS[1], ["x3"])) == 2


def test_summary_takes_worst_margin_and_summed_current():
    log = "\n".join(["margin m1 0.30", "current m1 0.004", "margin m1 0.12", "current m1 0.0045",
                     "margin mp 0.25", "rl_drop_v = 0.6"])
    margins, currents = summarise(log, GROUPS)
    assert margins == {"m1": 0.12, "mp": 0.25}
    assert currents["m1"] == pytest.approx(0.0085)
    log = "\n".join(["margin mp 0.25", "margin m1 0.12"])
    with pytest.raises(ValueError, match="no result for m1"):
        summarise(log, GROUPS)


def test_deck_figures_pass_every_named_number_in_order():
    log = "op done\nrl_drop_v = 0.602\nmargin m1 0.2\ns2d_drain_v = 0.85\ns2d_drain_v = 0.86\n"
    assert deck_figures(log) == [("rl_drop_v", 0.602), ("s2d_drain_v", 0.85), ("s2d_drain_v", 0.86)]


def test_deck_figures_refuse_a_garbled_number():
    with pytest.raises(ValueError):
        deck_figures("rl_drop_v = 0.6.2\n")


def test_rail_terminals_of_a_resistance_extraction():
    # the resistor's terminals are past its own head, which its model counts again
    assert rail_nodes(RESISTIVE, "lna", "vss") == ["vss__label9xt4", "vss__label9xt5", "vss__label9xt6",
                                                   "vss__label9xt7"]
    assert rail_nodes(RESISTIVE, "lna", "vdd") == ["vdd__label8xt0", "vdd__label8xt1"]


def test_rail_terminals_refuse_a_netlist_without_resistance():
    with pytest.raises(ValueError, match="resistance extraction"):
        rail_nodes(SCHEMATIC, "lna", "vss")


def test_rail_lines_measure_from_the_pin():
    assert rail_lines("lna", "vdd", ["vdd__label8xt0"], "v(vdd)") == [
        "let drop = abs(v(xdut.xlna.vdd__label8xt0) - v(vdd))",
        'echo "rail lna vdd $&drop"',
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_rail_drops_keep_the_largest_in_either_order(order):
    lines = ["rail lna vss 1.0e-3", "rail lna vss 4.0e-3", "rail s2d vdd 2.0e-3"][::order]
    drops = rail_drops("\n".join(lines))
    assert drops == {("lna", "vss"): pytest.approx(4.0e-3), ("s2d", "vdd"): pytest.approx(2.0e-3)}


def test_rail_drops_refuse_a_garbled_value():
    with pytest.raises(ValueError):
        rail_drops("rail lna vss 1.0e-3x")
