# Flow report tests

import pytest

from arofe.flowreport import route_violations, timing_paths, worst_slacks
from conftest import CASES

CORNERS = ["slow", "fast"]


def run_report(cli, timing, route="flow_route_clean.json", corners=CORNERS):
    return cli("flowreport", CASES / timing, CASES / route, "--corners", *corners)


def printed(stdout):
    """Return the figures of stdout, which must hold exactly the three lines."""
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected output line: {line!r}"
        values[name] = value
    assert sorted(values) == ["hold_slack_ns", "route_violations", "setup_slack_ns"]
    return values


def test_paths_of_a_report():
    paths = timing_paths((CASES / "flow_timing_fast_setup.rpt").read_text())
    print([(path.corner, path.delay, path.slack) for path in paths])
    assert [(path.corner, path.delay, path.group) for path in paths] == [
        ("slow", "max", "asynchronous"), ("slow", "max", "clk"), ("slow", "min", "clk"),
        ("fast", "max", "asynchronous"), ("fast", "max", "clk"), ("fast", "min", "clk")]
    assert [path.slack for path in paths] == [26.211, 25.253, 0.134, 26.718, 12.406, 0.602]


@pytest.mark.parametrize("timing, setup, hold", [
    ("flow_timing_fast_setup.rpt", "12.4060", "0.1340"),
    ("flow_timing_slow_setup.rpt", "12.4060", "0.1340"),
], ids=["setup worst at fast", "setup worst at slow"])
def test_worst_over_corners(cli, timing, setup, hold):
    done = run_report(cli, timing)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    print(values)
    assert values == {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": "0"}


def test_corner_order_does_not_matter():
    paths = timing_paths((CASES / "flow_timing_slow_setup.rpt").read_text())
    forward = worst_slacks(paths, ["slow", "fast"])
    backward = worst_slacks(paths, ["fast", "slow"])
    assert forward[:2] == backward[:2] == (12.406, 0.134)
    assert forward[2]["slow", "max"] == 12.406
    assert forward[2]["fast", "min"] == 0.134


def test_negative_slacks(cli):
    done = run_report(cli, "flow_timing_violated.rpt")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    print(values)
    assert values["setup_slack_ns"] == "-1.3750"
    assert values["hold_slack_ns"] == "-0.0480"


def test_violation_count(cli):
    done = run_report(cli, "flow_timing_fast_setup.rpt", "flow_route.json")
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["route_violations"] == "3"
    assert route_violations((CASES / "flow_route_clean.json").read_text()) == 0


@pytest.mark.parametrize("timing, route, corners, message", [
    ("flow_timing_slow_only.rpt", "flow_route.json", CORNERS, "no max path at corner fast"),
    ("flow_timing_fast_setup.rpt", "flow_route.json", ["slow"], "corner fast was not asked for"),
    ("flow_timing_garbled.rpt", "flow_route.json", CORNERS, "slack '25.2S3' is not a number"),
    ("flow_timing_truncated.rpt", "flow_route.json", CORNERS, "a path has no slack line"),
    ("flow_route.json", "flow_route.json", CORNERS, "unit line"),
    ("flow_timing_fast_setup.rpt", "flow_route_truncated.json", CORNERS, "not JSON"),
    ("flow_timing_fast_setup.rpt", "flow_timing_fast_setup.rpt", CORNERS, "not JSON"),
    ("flow_timing_empty.rpt", "flow_route.json", CORNERS, "timing report is empty"),
    ("flow_timing_no_paths.rpt", "flow_route.json", CORNERS, "a report found no paths"),
    ("flow_timing_ps.rpt", "flow_route.json", CORNERS, "expected one 'time 1ns' unit line"),
    ("flow_timing_absent.rpt", "flow_route.json", CORNERS, "timing report is missing"),
    ("flow_timing_fast_setup.rpt", "flow_route_absent.json", CORNERS, "route metrics is missing"),
], ids=["corner missing", "corner extra", "garbled slack", "truncated", "not a timing report",
        "truncated metrics", "metrics not JSON", "empty report", "no paths", "wrong unit", "report absent", "metrics absent"])
def test_bad_input_fails(cli, timing, route, corners, message):
    done = run_report(cli, timing, route, corners)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert message in done.stderr
    assert "=" not in done.stdout


def test_slack_against_verdict():
    with pytest.raises(ValueError, match="does not agree"):
        timing_paths((CASES / "flow_timing_disagree.rpt").read_text())


def test_count_must_be_whole():
    with pytest.raises(ValueError, match="not a count"):
        route_violations((CASES / "flow_route_fraction.json").read_text())
    with pytest.raises(ValueError, match="no 'detailedroute__route__drc_errors'"):
        route_violations((CASES / "flow_route_iterations.json").read_text())
