from pathlib import Path

import pytest

import flow_bench

CASES = Path(__file__).resolve().parent / "cases"


def paths(name):
    text = (CASES / name).read_text()
    return ["Startpoint" + block for block in text.split("Startpoint")[1:]]


def test_known_setup_report():
    assert flow_bench.worst_slack((CASES / "flow_setup.rpt").read_text(), "setup") == pytest.approx(27.504)


def test_violated_hold_reads_negative():
    assert flow_bench.worst_slack((CASES / "flow_hold.rpt").read_text(), "hold") == pytest.approx(-0.042)


@pytest.mark.parametrize("name, worst", [("flow_setup.rpt", 27.504), ("flow_hold.rpt", -0.042)])
def test_worse_path_in_either_order(name, worst):
    first, second = paths(name)
    assert flow_bench.worst_slack(first + second, name) == pytest.approx(worst)
    assert flow_bench.worst_slack(second + first, name) == pytest.approx(worst)


@pytest.mark.parametrize("line", ["  -0.042   slack (MET)", "   0.185   slack (VIOLATED)"])
def test_slack_against_its_verdict_fails(line):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(f"-----\n{line}\n", "hold")


@pytest.mark.parametrize("text", ["", "No paths found.\n", "           27.504   slack\n", "   0.1.85   slack (MET)\n"])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(text, "setup")


def test_last_route_count():
    assert flow_bench.route_violations((CASES / "flow_route.log").read_text(), "route") == 3


def test_unfinished_or_garbled_route_fails():
    text = (CASES / "flow_route.log").read_text()
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(text.replace("Complete detail routing", "Start detail routing"), "route")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(text.replace("violations = 3.", "violations = many."), "route")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "route")


def test_unannotated_drivers():
    text = (CASES / "flow_annotation.rpt").read_text()
    assert flow_bench.unannotated(text, "annotation") == {"clkload0/Y", "clkload1/Y", "_604_/Y"}
    with pytest.raises(flow_bench.FlowError):
        flow_bench.unannotated(text.replace("Found 3", "Found 4"), "annotation")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.unannotated("", "annotation")


def test_missing_reports_fail_without_figures(tmp_path, capsys):
    assert flow_bench.main(["--out", str(tmp_path), "--timing-only"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
