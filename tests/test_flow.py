"""Report parser of the logic's OpenROAD flow (fundq/flow.py), on excerpts in tests/cases/flow"""

import shutil
from pathlib import Path

import pytest

from fundq import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, route="route_clean.json", slow="sta_slow.rpt", fast="sta_fast.rpt"):
    """A WORK_HOME laid out as the flow leaves it, with the named excerpts; None leaves one out."""
    logs = tmp_path / "logs" / "asap7" / "fundq_logic" / "base"
    reports = tmp_path / "reports" / "asap7" / "fundq_logic" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, logs / "5_2_route.json")
    if slow:
        shutil.copy(CASES / slow, reports / "fundq_sta_slow.rpt")
    if fast:
        shutil.copy(CASES / fast, reports / "fundq_sta_fast.rpt")
    return tmp_path


def test_corner_report_known_answer():
    setup, hold = flow.parse_corner_report(case("sta_slow.rpt"), "slow")
    print(f"flow: slow excerpt gives setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(0.087123)
    assert hold == pytest.approx(0.021456)


def test_corner_report_in_nanoseconds():
    setup, hold = flow.parse_corner_report(case("sta_nanoseconds.rpt"), "fast")
    print(f"flow: a report in ns gives setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(0.25)
    assert hold == pytest.approx(-0.0125)


@pytest.mark.parametrize("name", ["sta_worst_first.rpt", "sta_worst_last.rpt"])
def test_worst_slack_is_picked_in_either_order(name):
    setup, hold = flow.parse_corner_report(case(name), "slow")
    print(f"flow: {name} gives setup {setup} ns, hold {hold} ns")
    assert setup == pytest.approx(-0.0125)
    assert hold == pytest.approx(-0.003)


@pytest.mark.parametrize("name, words", [
    ("sta_garbled.rpt", "is not a number"),
    ("sta_split_line.rpt", "cannot read"),
    ("sta_no_hold.rpt", "no 'worst slack min'"),
    ("sta_truncated.rpt", "ends before"),
    ("sta_no_unit.rpt", "time unit"),
])
def test_bad_corner_report_fails(name, words):
    with pytest.raises(flow.FlowError, match=words) as error:
        flow.parse_corner_report(case(name), "slow")
    print(f"flow: {name} fails: {error.value}")


def test_corner_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="names corner") as error:
        flow.parse_corner_report(case("sta_fast.rpt"), "slow")
    print(f"flow: the fast report read as slow fails: {error.value}")


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError) as error:
        flow.parse_corner_report("", "slow")
    print(f"flow: an empty report fails: {error.value}")


@pytest.mark.parametrize("name, count", [("route_clean.json", 0), ("route_violations.json", 7)])
def test_route_metrics_known_answer(name, count):
    found = flow.parse_route_metrics(case(name))
    print(f"flow: {name} gives {found} violations")
    assert found == count


@pytest.mark.parametrize("name", ["route_no_count.json", "route_text_count.json", "route_truncated.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(flow.FlowError) as error:
        flow.parse_route_metrics(case(name))
    print(f"flow: {name} fails: {error.value}")


def test_figures_of_a_whole_run(tmp_path):
    found = flow.figures(work_tree(tmp_path))
    print(f"flow: whole run gives {found}")
    assert found == {
        "route_violations": 0,
        "setup_slack_slow_ns": pytest.approx(0.087123),
        "hold_slack_slow_ns": pytest.approx(0.021456),
        "setup_slack_fast_ns": pytest.approx(0.4025),
        "hold_slack_fast_ns": pytest.approx(0.009875),
    }


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="missing") as error:
        flow.figures(work_tree(tmp_path, **{missing: None}))
    print(f"flow: without the {missing} report: {error.value}")


def test_reports_swapped_between_corners_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names corner") as error:
        flow.figures(work_tree(tmp_path, slow="sta_fast.rpt", fast="sta_slow.rpt"))
    print(f"flow: swapped reports fail: {error.value}")


def test_failed_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(folder, threads, timeout_s):
        raise flow.FlowError("make finish failed (status 2)")

    monkeypatch.setattr(flow, "run", broken)
    status = flow.main(["--folder", str(tmp_path / "work")])
    out = capsys.readouterr().out
    print(f"flow: a failed run exits {status} and prints {out.split()}")
    assert status == 1
    assert "cpu_s = " in out
    for name in ("route_violations", "setup_slack", "hold_slack"):
        assert name not in out


def test_run_prints_the_five_figures(monkeypatch, capsys, tmp_path):
    tree = work_tree(tmp_path / "work")

    def fake(folder, threads, timeout_s):
        return flow.figures(tree), (51234, ("7258", "53"))

    monkeypatch.setattr(flow, "run", fake)
    status = flow.main(["--folder", str(tmp_path / "unused")])
    out = capsys.readouterr().out
    print(f"flow: a good run exits {status} and prints:\n{out}")
    assert status == 0
    assert "route_violations = 0" in out
    assert "setup_slack_slow_ns = 0.087123" in out
    assert "setup_slack_fast_ns = 0.402500" in out
    assert "hold_slack_slow_ns = 0.021456" in out
    assert "hold_slack_fast_ns = 0.009875" in out
    assert "cpu_s = " in out and "wall_s = " in out
