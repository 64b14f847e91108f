"""Report parser of the logic's hierarchical OpenROAD flow (fundq/flow.py), on excerpts in tests/cases/flow"""

import shutil
from pathlib import Path

import pytest

from fundq import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_tree(tmp_path, bit_route="route_violations.json", top_route="route_clean.json",
              bit_slow="sta_bit_slow.rpt", bit_fast="sta_bit_fast.rpt",
              top_slow="sta_top_slow.rpt", top_fast="sta_top_fast.rpt",
              bit_stat="synth_stat_bit.txt", top_stat="synth_stat_top.txt"):
    """A WORK_HOME laid out as the flow leaves both levels, with the named excerpts; None leaves one out."""
    files = {
        ("bit", "logs", "5_2_route.json"): bit_route,
        ("top", "logs", "5_2_route.json"): top_route,
        ("bit", "reports", "fundq_sta_slow.rpt"): bit_slow,
        ("bit", "reports", "fundq_sta_fast.rpt"): bit_fast,
        ("top", "reports", "fundq_sta_slow.rpt"): top_slow,
        ("top", "reports", "fundq_sta_fast.rpt"): top_fast,
        ("bit", "reports", "synth_stat.txt"): bit_stat,
        ("top", "reports", "synth_stat.txt"): top_stat,
    }
    nicknames = {"bit": "fundq_logic_dq_bit", "top": "fundq_logic"}
    for (level, kind, name), source in files.items():
        folder = tmp_path / kind / "asap7" / nicknames[level] / "base"
        if source:
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, folder / name)
    return tmp_path


def bit_tree(tmp_path, **names):
    """A WORK_HOME as the bit's bench leaves it, with no folder of the top."""
    top = {key: None for key in ("top_route", "top_slow", "top_fast", "top_stat")}
    return work_tree(tmp_path, **{**top, **names})


def stand_in_flow(tmp_path, recipe):
    """A FLOW_HOME whose Makefile runs recipe for every target."""
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t{recipe}\n")
    return home


# corner reports

def test_corner_report_known_answer():
    report = flow.parse_corner_report(case("sta_bit_slow.rpt"), "slow", "dq_bit")
    print(f"flow: bit's slow excerpt gives {report}")
    assert report.setup_ns == pytest.approx(0.1205)
    assert report.hold_ns == pytest.approx(0.01225)
    assert report.instances == 2345
    assert report.blocks == {}


def test_top_report_reads_its_blocks():
    report = flow.parse_corner_report(case("sta_top_fast.rpt"), "fast", "fundq_logic")
    print(f"flow: top's fast excerpt gives {report}")
    assert report.setup_ns == pytest.approx(0.4025)
    assert report.hold_ns == pytest.approx(0.009875)
    assert report.blocks["dq_bit"]["count"] == 16
    assert report.blocks["dq_bit"]["pins"][("outputs", "min")] == (592, 640)
    flow.check_block_paths(report, "dq_bit", 16)


def test_worst_paths_known_answer():
    report = flow.parse_corner_report(case("sta_bit_paths.rpt"), "slow", "dq_bit")
    print(f"flow: the bit's slow paths give {report.paths}")
    assert report.setup_ns == pytest.approx(-0.068226)
    assert report.paths["max"] == flow.TimingPath(pytest.approx(-0.068226), "best_len_q[7]$_DFF_PN0_",
                                                  "centre_q[6]$_DFF_PN0_", "clk_i")
    assert report.paths["min"] == flow.TimingPath(pytest.approx(0.029203), "cmd_i[14]",
                                                  "cmd_q[14]$_DFF_PN1_", "clk_i")


def test_corner_report_in_nanoseconds():
    report = flow.parse_corner_report(case("sta_bit_nanoseconds.rpt"), "fast", "dq_bit")
    print(f"flow: a report in ns gives setup {report.setup_ns} ns, hold {report.hold_ns} ns")
    assert report.setup_ns == pytest.approx(0.25)
    assert report.hold_ns == pytest.approx(-0.0125)


@pytest.mark.parametrize("name", ["sta_bit_worst_first.rpt", "sta_bit_worst_last.rpt"])
def test_worst_slack_is_picked_in_either_order(name):
    report = flow.parse_corner_report(case(name), "slow", "dq_bit")
    print(f"flow: {name} gives setup {report.setup_ns} ns, hold {report.hold_ns} ns")
    assert report.setup_ns == pytest.approx(-0.0125)
    assert report.hold_ns == pytest.approx(-0.003)


@pytest.mark.parametrize("name, words", [
    ("sta_bit_garbled.rpt", "is not a number"),
    ("sta_bit_split_line.rpt", "cannot read"),
    ("sta_bit_no_hold.rpt", "no 'worst slack min'"),
    ("sta_bit_truncated.rpt", "ends before"),
    ("sta_bit_no_unit.rpt", "time unit"),
    ("sta_bit_no_instances.rpt", "instances"),
])
def test_bad_corner_report_fails(name, words):
    with pytest.raises(flow.FlowError, match=words) as error:
        flow.parse_corner_report(case(name), "slow", "dq_bit")
    print(f"flow: {name} fails: {error.value}")


def test_corner_report_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError, match="names corner") as error:
        flow.parse_corner_report(case("sta_bit_fast.rpt"), "slow", "dq_bit")
    print(f"flow: the fast report read as slow fails: {error.value}")


def test_corner_report_of_the_other_level_fails():
    with pytest.raises(flow.FlowError, match="names design") as error:
        flow.parse_corner_report(case("sta_top_slow.rpt"), "slow", "dq_bit")
    print(f"flow: the top's report read as the bit's fails: {error.value}")


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError) as error:
        flow.parse_corner_report("", "slow", "dq_bit")
    print(f"flow: an empty report fails: {error.value}")


@pytest.mark.parametrize("name, words", [
    ("sta_top_no_output_path.rpt", "no path through a dq_bit pin"),
    ("sta_top_no_input_path.rpt", "no path through a dq_bit pin"),
    ("sta_top_without_blocks.rpt", "0 instances of dq_bit"),
    ("sta_top_fifteen_blocks.rpt", "15 instances of dq_bit"),
])
def test_top_report_without_block_paths_fails(name, words):
    report = flow.parse_corner_report(case(name), "fast", "fundq_logic")
    with pytest.raises(flow.FlowError, match=words) as error:
        flow.check_block_paths(report, "dq_bit", 16)
    print(f"flow: {name} fails: {error.value}")


def test_garbled_block_line_fails():
    with pytest.raises(flow.FlowError, match="cannot read") as error:
        flow.parse_corner_report(case("sta_top_garbled_block.rpt"), "fast", "fundq_logic")
    print(f"flow: a garbled block line fails: {error.value}")


# route metrics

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


# synthesis statistics

def test_synth_stat_known_answer():
    bit = flow.parse_synth_stat(case("synth_stat_bit.txt"), "dq_bit")
    top = flow.parse_synth_stat(case("synth_stat_top.txt"), "fundq_logic")
    print(f"flow: synthesis gives {bit} for the bit, {top} for the top")
    assert bit == (1217, {})
    assert top == (6789, {"dq_bit": 16})


@pytest.mark.parametrize("name, design, words", [
    ("synth_stat_short.txt", "dq_bit", "add up"),
    ("synth_stat_garbled.txt", "dq_bit", "not a number"),
    ("synth_stat_bit.txt", "fundq_logic", "0 sections"),
])
def test_bad_synth_stat_fails(name, design, words):
    with pytest.raises(flow.FlowError, match=words) as error:
        flow.parse_synth_stat(case(name), design)
    print(f"flow: {name} read for {design} fails: {error.value}")


# timing models

def test_models_known_answer():
    tables, ratio = flow.check_models(case("model_slow.lib"), case("model_fast.lib"))
    print(f"flow: the models compare {tables} clock-to-output tables, fast at most {ratio:.3f} of slow")
    assert tables == 4
    assert ratio == pytest.approx(0.5123, abs=1e-4)


def test_clock_to_output_known_answer():
    arcs = flow.clock_to_output(case("model_slow.lib"))
    print(f"flow: the slow model's arcs are {sorted(arcs)}")
    assert sorted(arcs) == [
        ("checked_o", "clk_i", "rising_edge", "cell_fall"),
        ("checked_o", "clk_i", "rising_edge", "cell_rise"),
        ("err_even_o[3]", "clk_i", "rising_edge", "cell_fall"),
        ("err_even_o[3]", "clk_i", "rising_edge", "cell_rise"),
    ]
    assert arcs[("checked_o", "clk_i", "rising_edge", "cell_rise")][0] == pytest.approx(246.24249)


@pytest.mark.parametrize("slow, fast, words", [
    ("model_slow.lib", "model_fast_two_corner.lib", "not below"),
    ("model_slow.lib", "model_slow.lib", "not below"),
    ("model_fast.lib", "model_slow.lib", "not below"),
    ("model_slow.lib", "model_fast_no_arc.lib", "different clock-to-output arcs"),
])
def test_bad_models_fail(slow, fast, words):
    with pytest.raises(flow.FlowError, match=words) as error:
        flow.check_models(case(slow), case(fast))
    print(f"flow: {fast} against {slow} fails: {error.value}")


# whole runs

def test_figures_of_a_whole_run(tmp_path):
    found, levels = flow.figures(work_tree(tmp_path))
    print(f"flow: whole run gives {found}")
    assert found == {
        "route_violations": 7,
        "setup_slack_slow_ns": pytest.approx(0.087123),
        "setup_slack_fast_ns": pytest.approx(0.35),
        "hold_slack_slow_ns": pytest.approx(0.01225),
        "hold_slack_fast_ns": pytest.approx(0.009875),
        "bit_cells": 1217,
        "bit_instances": 2345,
        "top_cells": 6789,
        "top_instances": 9876,
    }
    assert levels["bit"]["route_violations"] == 7
    assert levels["top"]["setup_slack_fast_ns"] == pytest.approx(0.4025)


def test_figures_take_the_other_level_when_it_is_worse(tmp_path):
    found, _ = flow.figures(work_tree(tmp_path, bit_route="route_three.json", top_route="route_violations.json",
                                      bit_slow="sta_bit_slow_low.rpt", bit_fast="sta_bit_fast_low.rpt"))
    print(f"flow: whole run with the levels' order reversed gives {found}")
    assert found["route_violations"] == 10
    assert found["setup_slack_slow_ns"] == pytest.approx(0.05)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.4025)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.021456)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.005)


@pytest.mark.parametrize("missing", ["bit_route", "top_route", "bit_slow", "bit_fast",
                                     "top_slow", "top_fast", "bit_stat", "top_stat"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="missing") as error:
        flow.figures(work_tree(tmp_path, **{missing: None}))
    print(f"flow: without the {missing} report: {error.value}")


def test_reports_swapped_between_corners_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names corner") as error:
        flow.figures(work_tree(tmp_path, bit_slow="sta_bit_fast.rpt", bit_fast="sta_bit_slow.rpt"))
    print(f"flow: swapped reports fail: {error.value}")


def test_reports_swapped_between_levels_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names design") as error:
        flow.figures(work_tree(tmp_path, bit_slow="sta_top_slow.rpt", top_slow="sta_bit_slow.rpt"))
    print(f"flow: reports of the other level fail: {error.value}")


def test_top_without_block_paths_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no path through a dq_bit pin") as error:
        flow.figures(work_tree(tmp_path, top_fast="sta_top_no_output_path.rpt"))
    print(f"flow: a top report without block paths fails: {error.value}")


def test_corners_counting_other_instances_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="instances") as error:
        flow.figures(work_tree(tmp_path, bit_fast="sta_bit_other_instances.rpt"))
    print(f"flow: corners of two layouts fail: {error.value}")


def test_top_synthesis_without_its_bits_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="not 16 dq_bit") as error:
        flow.figures(work_tree(tmp_path, top_stat="synth_stat_bit_as_top.txt"))
    print(f"flow: a top synthesised without its bits fails: {error.value}")


def test_peak_memory_of_a_level(tmp_path):
    logs = tmp_path / "logs" / "asap7" / "fundq_logic_dq_bit" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(
        "Elapsed time: 1:02.70[h:]min:sec. CPU time: user 161.81 sys 13.70 (279%). Peak memory: 2077048KB.\n")
    (logs / "4_1_cts.log").write_text(
        "Elapsed time: 0:07.96[h:]min:sec. CPU time: user 7.95 sys 0.68 (108%). Peak memory: 336404KB.\n")
    found = flow.peak_memory_kb(tmp_path, flow.BIT_LEVEL)
    print(f"flow: the bit's logs give a peak of {found} kB")
    assert found == 2077048


def test_level_without_memory_figure_fails(tmp_path):
    logs = tmp_path / "logs" / "asap7" / "fundq_logic" / "base"
    logs.mkdir(parents=True)
    (logs / "1_synth.log").write_text("Elapsed time: 0:03.61[h:]min:sec.\n")
    with pytest.raises(flow.FlowError, match="Peak memory") as error:
        flow.peak_memory_kb(tmp_path, flow.TOP_LEVEL)
    print(f"flow: logs without a peak fail: {error.value}")


def test_failed_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(folder, threads, timeout_s):
        raise flow.FlowError("make finish failed (status 2)")

    monkeypatch.setattr(flow, "run", broken)
    status = flow.main(["--folder", str(tmp_path / "work")])
    out = capsys.readouterr().out
    print(f"flow: a failed run exits {status} and prints {out.split()}")
    assert status == 1
    assert "cpu_s = " in out and "wall_s = " in out
    for name in ("route_violations", "slack", "cells", "instances", "memory"):
        assert name not in out


def test_run_prints_the_figures(monkeypatch, capsys, tmp_path):
    tree = work_tree(tmp_path / "work")

    def fake(folder, threads, timeout_s):
        values, levels = flow.figures(tree)
        return values, levels, {"bit": 2077048, "top": 3500000}

    monkeypatch.setattr(flow, "run", fake)
    status = flow.main(["--folder", str(tmp_path / "unused")])
    out = capsys.readouterr().out
    print(f"flow: a good run exits {status} and prints:\n{out}")
    assert status == 0
    for line in ("route_violations = 7", "setup_slack_slow_ns = 0.087123", "setup_slack_fast_ns = 0.350000",
                 "hold_slack_slow_ns = 0.012250", "hold_slack_fast_ns = 0.009875", "bit_cells = 1217",
                 "bit_instances = 2345", "top_cells = 6789", "top_instances = 9876"):
        assert line in out.splitlines()
    peak = [line for line in out.splitlines() if line.startswith("peak_memory_gb = ")]
    assert len(peak) == 1 and float(peak[0].split("=")[1]) >= 3.5
    assert "cpu_s = " in out and "wall_s = " in out


# the bit's own bench

BIT_FIGURES = ["route_violations", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
               "hold_slack_fast_ns", "cells", "instances", "peak_memory_gb", "cpu_s", "wall_s"]


def test_figures_of_the_bit_alone(tmp_path):
    tree = bit_tree(tmp_path)
    assert not (tree / "reports" / "asap7" / "fundq_logic").exists()
    found, levels = flow.bit_figures(tree)
    print(f"flow: the bit alone gives {found}")
    assert found == {
        "route_violations": 7,
        "setup_slack_slow_ns": pytest.approx(0.1205),
        "setup_slack_fast_ns": pytest.approx(0.35),
        "hold_slack_slow_ns": pytest.approx(0.01225),
        "hold_slack_fast_ns": pytest.approx(0.0305),
        "cells": 1217,
        "instances": 2345,
    }
    assert list(levels) == ["bit"]
    assert levels["bit"]["paths"]["slow"]["max"].endpoint == "u_zq_cal.code_q[3]"


def test_whole_run_needs_the_top(tmp_path):
    with pytest.raises(flow.FlowError, match="missing") as error:
        flow.figures(bit_tree(tmp_path))
    print(f"flow: the whole run's figures from the bit alone fail: {error.value}")


@pytest.mark.parametrize("missing", ["bit_route", "bit_slow", "bit_fast", "bit_stat"])
def test_missing_bit_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError, match="missing") as error:
        flow.bit_figures(bit_tree(tmp_path, **{missing: None}))
    print(f"flow: the bit without its {missing} report: {error.value}")


def test_bit_reports_swapped_between_corners_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names corner") as error:
        flow.bit_figures(bit_tree(tmp_path, bit_slow="sta_bit_fast.rpt", bit_fast="sta_bit_slow.rpt"))
    print(f"flow: the bit's swapped reports fail: {error.value}")


def test_failed_bit_run_prints_no_figure(monkeypatch, capsys, tmp_path):
    def broken(folder, threads, timeout_s):
        raise flow.FlowError("make generate_abstract failed (status 2)")

    monkeypatch.setattr(flow, "run_bit", broken)
    status = flow.main(["--bit", "--folder", str(tmp_path / "work")])
    out = capsys.readouterr().out
    print(f"flow: a failed bit run exits {status} and prints {out.split()}")
    assert status == 1
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["cpu_s", "wall_s"]


def test_failed_make_of_the_bit_prints_no_figure(monkeypatch, capsys, tmp_path):
    home = stand_in_flow(tmp_path, "@echo stand-in flow failing $@; exit 2")
    monkeypatch.setenv("FLOW_HOME", str(home))
    status = flow.main(["--bit", "--folder", str(tmp_path / "work")])
    captured = capsys.readouterr()
    print(f"flow: a failed make exits {status}, prints {captured.out.split()}, logs {captured.err.splitlines()[-1]}")
    assert status == 1
    assert "make generate_abstract failed" in captured.err
    assert [line.split(" = ")[0] for line in captured.out.splitlines()] == ["cpu_s", "wall_s"]


def test_bit_run_out_of_time_prints_no_figure(monkeypatch, capsys, tmp_path):
    home = stand_in_flow(tmp_path, "sleep 60")
    monkeypatch.setenv("FLOW_HOME", str(home))
    status = flow.main(["--bit", "--folder", str(tmp_path / "work"), "--timeout", "1"])
    captured = capsys.readouterr()
    print(f"flow: a bit run out of time exits {status}, prints {captured.out.split()}")
    assert status == 1
    assert "did not finish in time" in captured.err
    assert [line.split(" = ")[0] for line in captured.out.splitlines()] == ["cpu_s", "wall_s"]
    wall = float(captured.out.splitlines()[1].split(" = ")[1])
    assert wall < 40


def test_bit_run_prints_exactly_its_figures(monkeypatch, capsys, tmp_path):
    tree = bit_tree(tmp_path / "work")
    called = {}

    def fake(folder, threads, timeout_s):
        called.update(folder=folder, timeout_s=timeout_s)
        values, levels = flow.bit_figures(tree)
        return values, levels, {"bit": 2077048}

    def whole(folder, threads, timeout_s):
        raise AssertionError("the whole flow was run for --bit")

    monkeypatch.setattr(flow, "run_bit", fake)
    monkeypatch.setattr(flow, "run", whole)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    status = flow.main(["--bit"])
    captured = capsys.readouterr()
    print(f"flow: a good bit run exits {status} and prints:\n{captured.out}")
    assert status == 0
    assert called == {"folder": str(tmp_path / "signoff" / "flow_bit"), "timeout_s": flow.BIT_TIMEOUT_S}
    lines = captured.out.splitlines()
    assert sorted(line.split(" = ")[0] for line in lines) == sorted(BIT_FIGURES)
    for line in ("route_violations = 7", "setup_slack_slow_ns = 0.120500", "setup_slack_fast_ns = 0.350000",
                 "hold_slack_slow_ns = 0.012250", "hold_slack_fast_ns = 0.030500", "cells = 1217",
                 "instances = 2345"):
        assert line in lines
    peak = [line for line in lines if line.startswith("peak_memory_gb = ")]
    assert float(peak[0].split("=")[1]) >= 2.077
    assert "bit slow setup: worst 0.1205 ns at u_zq_cal.code_q[3]" in captured.err
    assert "bit fast hold: no path in the report" in captured.err
