"""Doubled wire-load table"""

import hashlib
import json
import os
import shutil
import subprocess
import time

import pytest

from fundq import wires2x
from fundq.wires2x import Line, Run, WiresError

CASES = wires2x.ROOT / "tests" / "cases" / "wires2x"


def case(name):
    return (CASES / name).read_text()


def read_case(path):
    return {"signoff/fundq.toml": case("fundq.toml"), "signoff/fundq.limits.toml": case("limits.toml")}[path]


def rows():
    found, _ = wires2x.load_rows(read_case)
    return {row.name: row for row in found}


def head_sums():
    return {f"circuits/{name}.sp": hashlib.sha256((CASES / f"{name}_netlist.txt").read_bytes()).hexdigest()
            for name in ("slicer", "pad")}


CELLS = ["circuits/slicer.sp", "circuits/pad.sp"]


# rows of the limits file


def test_rows_read_with_their_corners_and_kind():
    print("rows: the eye row keeps its one corner, the others take every corner")
    table = rows()
    assert table["eye_height_ss"].corners == ["ss"]
    assert table["trim_span"].corners == ["tt", "ss"]
    assert (table["trim_span"].bench, table["trim_span"].quantity) == ("offset", "trim_span_mv")
    assert table["trim_span"].low == 40 and table["trim_span"].high is None
    assert table["slicer_offset"].high == 8 and table["slicer_offset"].low is None
    assert table["margin_1e12"].stretch and not table["wake"].stretch
    assert table["wake"].kind == "model" and table["trim_span"].kind == "schematic"


def test_rows_without_a_bench_figure_are_refused():
    def read(path):
        return "[[corner]]\nname = 'tt'\n[[spec]]\nname = 'x'\nfigure = 'nodot'\nmax = 1\n"
    with pytest.raises(WiresError, match="BENCH.NAME"):
        wires2x.load_rows(read)


def test_other_benches_are_listed_as_not_rerun():
    print("not rerun: reset is listed with its reason, the stretch row is left out")
    found, _ = wires2x.load_rows(read_case)
    listed = {line[0]: line[1:] for line in wires2x.not_rerun_rows(found, ["offset", "delay"])}
    assert listed["reset"] == ["reset_unknown", wires2x.NOT_RERUN["reset"]]
    assert listed["lane"][1].endswith("--bench") and listed["blocks"] == ["wake", listed["lane"][1]]
    assert "offset" not in listed and "delay" not in listed


# margins


def test_margin_of_a_minimum_row_in_both_signs():
    print("margin: trim span 53 mV against 40 mV is +13, 30 mV is -10")
    row = rows()["trim_span"]
    assert wires2x.margin(row, 53.0) == pytest.approx(13.0)
    assert wires2x.margin(row, 30.0) == pytest.approx(-10.0)


def test_margin_of_a_maximum_row_in_both_signs():
    print("margin: offset 5.19 mV against 8 mV is +2.81, 10 mV is -2")
    row = rows()["slicer_offset"]
    assert wires2x.margin(row, 5.19) == pytest.approx(2.81)
    assert wires2x.margin(row, 10.0) == pytest.approx(-2.0)


def test_margin_of_a_two_sided_row_takes_the_nearer_bar():
    row = wires2x.Row("odt", "blocks", "odt_ohm", 51, 69, "ohm")
    assert wires2x.margin(row, 55.0) == pytest.approx(4.0)
    assert wires2x.margin(row, 67.0) == pytest.approx(2.0)
    assert wires2x.bar(row, 55.0) == 51 and wires2x.bar(row, 67.0) == 69


def test_move_of_a_minimum_row():
    print("move: trim span 79.7 mV at 1x and 60 mV at 2x loses 19.7 mV, 49.3 % of 40 mV")
    line = Line(rows()["trim_span"], "tt", one=79.7, two=60.0)
    assert line.margin_one == pytest.approx(39.7)
    assert line.margin_two == pytest.approx(20.0)
    assert line.move == pytest.approx(-19.7)
    assert line.move_pct == pytest.approx(-49.25)
    assert line.holds is True


def test_move_of_a_maximum_row_has_the_right_sign():
    print("move: offset 5.19 mV at 1x and 6.0 mV at 2x loses 0.81 mV; 4.0 mV gains 1.19 mV")
    row = rows()["slicer_offset"]
    worse = Line(row, "tt", one=5.19, two=6.0)
    better = Line(row, "tt", one=5.19, two=4.0)
    assert worse.move == pytest.approx(-0.81)
    assert worse.move_pct == pytest.approx(-10.125)
    assert better.move == pytest.approx(1.19)
    assert Line(row, "tt", one=5.19, two=8.5).holds is False


def test_move_in_percent_is_none_for_a_limit_of_zero():
    line = Line(rows()["delay_monotonic"], "tt", one=1.27759, two=-0.59)
    assert line.move == pytest.approx(-1.86759)
    assert line.move_pct is None
    assert line.holds is False


def test_worst_in_both_orders():
    print("worst: the larger offset and the smaller span win, whatever their order")
    offset, span = rows()["slicer_offset"], rows()["trim_span"]
    assert wires2x.worst(offset, [5.5, 9.0]) == 9.0
    assert wires2x.worst(offset, [9.0, 5.5]) == 9.0
    assert wires2x.worst(span, [61.5, 38.0]) == 38.0
    assert wires2x.worst(span, [38.0, 61.5]) == 38.0
    assert wires2x.worst(span, []) is None


# values files


def test_values_known_answer_and_labels():
    print("values: 2x figures are read under 'corner wirescale=2.0' only")
    two = wires2x.parse_values(case("values_2x.csv"))
    table = rows()
    assert wires2x.pick(table["trim_span"], two, "tt wirescale=2.0") == 61.5
    assert wires2x.pick(table["slicer_offset"], two, "ss wirescale=2.0") == 9.0
    assert wires2x.pick(table["trim_span"], two, "tt") is None
    one = wires2x.parse_values(case("values_1x.csv"))
    assert wires2x.pick(table["trim_span"], one, "ss") == pytest.approx(53.0469)
    assert wires2x.pick(table["trim_span"], one, "ss wirescale=2.0") is None
    assert wires2x.where("ss", 2) == "ss wirescale=2.0" and wires2x.where("ss") == "ss"


@pytest.mark.parametrize("name, words", [
    ("values_header.csv", "first line"),
    ("values_text.csv", "not a number"),
    ("values_short.csv", "fields"),
    ("values_nan.csv", "not finite"),
    ("values_empty.csv", "first line"),
])
def test_garbled_values_fail(name, words):
    print(f"values: {name} is refused")
    with pytest.raises(WiresError, match=words):
        wires2x.parse_values(case(name), name)


def test_wirescale_of_the_decks(tmp_path):
    print("wirescale: a 2x header passes for 2 and fails for 1; no header fails")
    (tmp_path / "run").mkdir()
    shutil.copy(CASES / "header_2x.spice", tmp_path / "run" / "header.spice")
    (tmp_path / "run" / "command.log").write_text("wirescale = 2\ncpu_s = 10\n")
    wires2x.check_wirescale(tmp_path / "run", 2)
    with pytest.raises(WiresError, match="not 1"):
        wires2x.check_wirescale(tmp_path / "run", 1)
    shutil.copy(CASES / "header_1x.spice", tmp_path / "run" / "other.sp")
    with pytest.raises(WiresError, match=r"\[1.0, 2.0\]"):
        wires2x.check_wirescale(tmp_path / "run", 2)
    (tmp_path / "empty").mkdir()
    with pytest.raises(WiresError, match="sets wirescale"):
        wires2x.check_wirescale(tmp_path / "empty", 1)


@pytest.mark.parametrize("log,words", [("wirescale = 1\n", "ran at wirescale"), ("cpu_s = 10\n", "prints no"),
                                       ("wirescale = two\n", "not a number"), (None, "no bench log")])
def test_wirescale_that_the_bench_printed(tmp_path, log, words):
    print(f"wirescale: a 2x deck whose bench log holds {log!r} is refused")
    shutil.copy(CASES / "header_2x.spice", tmp_path / "header.spice")
    if log is not None:
        (tmp_path / "command.log").write_text(log)
    with pytest.raises(WiresError, match=words):
        wires2x.check_wirescale(tmp_path, 2)


# table lines


def test_lines_mark_a_failed_run_and_a_missing_figure():
    print("lines: a failed 2x run and a missing 1x figure are failures, never passes")
    table = rows()
    two = wires2x.parse_values(case("values_2x.csv"))
    one = wires2x.parse_values(case("values_1x.csv"))
    good = Run("offset", "tt", 2.0, CASES, values=two)
    broken = Run("offset", "ss", 2.0, CASES, error="signoff sim exited with 2")
    lines = wires2x.lines_of([table["trim_span"], table["slicer_offset"], table["delay_monotonic"]], ["tt", "ss"],
                             {("offset", "tt"): good, ("offset", "ss"): broken}, {("offset", "tt"): one,
                                                                                 ("offset", "ss"): one})
    found = {(line.row.name, line.corner): line for line in lines}
    assert found[("trim_span", "tt")].complete
    assert found[("trim_span", "tt")].move == pytest.approx(61.5 - 79.7031)
    assert "exited with 2" in found[("trim_span", "ss")].two_error
    assert found[("trim_span", "ss")].holds is None
    assert found[("delay_monotonic", "tt")].two_error == "not run"
    texts = wires2x.cells_of(found[("trim_span", "ss")])
    assert "**failed**" in texts


def test_missing_figure_names_the_sim_reason():
    row = rows()["slicer_offset"]
    run = Run("offset", "tt", 2.0, CASES, values={}, reasons={"slicer_offset": "not measured: no line printed"})
    value, error = wires2x.figure(row, run, "tt wirescale=2.0")
    assert value is None and "residual_mv" in error and "no line printed" in error


@pytest.mark.parametrize("path,expected", [
    ("/somewhere/clone/build/signoff/fundq/report.json", "build/signoff/fundq/report.json"),
    ("/somewhere/report.json", "report.json"), ("build/signoff/fundq/report.json", "build/signoff/fundq/report.json")])
def test_document_names_no_machine_path(path, expected):
    assert wires2x.shown(path) == expected


def test_document_names_generator_commit_and_failures():
    table = rows()
    lines = [Line(table["trim_span"], "tt", 79.7, 60.0), Line(table["slicer_offset"], "tt", 5.19, None, "",
                                                               "run failed: timed out")]
    run = Run("offset", "tt", 2.0, CASES, command=["nice", "-n", "10", "signoff", "sim", "signoff/fundq.toml",
                                                   "offset", "--corner", "tt", "--at", "wirescale=2"],
              code=1, cpu=612.0, wall=640.0)
    facts = {"date": "2026-12-20", "commit": "0123456789abcdef", "one_source": "a test", "invocation": "test"}
    text = wires2x.document(lines, [run], [["reset", "reset_unknown", "Icarus"]], facts)
    assert text.startswith("Generated by fundq/wires2x.py on 2026-12-20 from commit 0123456789ab.")
    assert "`signoff sim signoff/fundq.toml offset --corner tt --at wirescale=2`" in text
    assert "| 612 |" in text and "timed out" in text and "## Failures" in text
    assert "| trim_span | trim_span_mv | tt | schematic | >= 40 mV | 79.7 | 60 | 39.7 | 20 | -19.7 mV |" in text
    assert "| slicer_offset | residual_mv | tt | schematic | <= 8 mV | 5.19 | **failed** |" in text


# the report of a signoff run


def test_report_of_this_commit_is_accepted():
    wires2x.check_report(json.loads(case("report_same.json")), head_sums(), CELLS)


@pytest.mark.parametrize("name, words", [
    ("report_other.json", "differs from the commit"),
    ("report_no_pad.json", "no checksum of circuits/pad.sp"),
    ("report_no_inputs.json", "no input checksums"),
    ("report_extra.json", "not in the commit"),
])
def test_report_of_another_commit_is_refused(name, words):
    print(f"report: {name} is refused")
    with pytest.raises(WiresError, match=words):
        wires2x.check_report(json.loads(case(name)), head_sums(), CELLS)


def command_file(name, target, root):
    """A case's command file with its ROOT placeholder set to a folder of the test."""
    target.write_text(case(name).replace("ROOT", str(root)))


def test_run_root_from_the_command_files(tmp_path):
    for bench, corner, name in (("offset", "tt", "command_fresh.cmd"), ("delay", "ss", "command_fresh.cmd")):
        (tmp_path / bench / corner).mkdir(parents=True)
        command_file(name, tmp_path / bench / corner / "command.log.cmd", tmp_path)
    assert wires2x.run_root(tmp_path) == tmp_path / "fresh"
    (tmp_path / "lane" / "tt").mkdir(parents=True)
    command_file("command_other.cmd", tmp_path / "lane" / "tt" / "command.log.cmd", tmp_path)
    with pytest.raises(WiresError, match="2 project folders"):
        wires2x.run_root(tmp_path)
    shutil.copy(CASES / "command_garbled.cmd", tmp_path / "lane" / "tt" / "command.log.cmd")
    with pytest.raises(WiresError, match="no 'cd ROOT"):
        wires2x.run_root(tmp_path)


def checkout(folder):
    """A git checkout of the two case netlists; returns its commit."""
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@localhost", "-C", str(folder)]
    subprocess.run(git + ["init", "-q"], check=True)
    (folder / "circuits").mkdir()
    for name in ("slicer", "pad"):
        shutil.copy(CASES / f"{name}_netlist.txt", folder / "circuits" / f"{name}.sp")
    subprocess.run(git + ["add", "circuits"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], check=True)
    return subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()


def test_report_root_must_be_a_clean_checkout_of_the_commit(tmp_path):
    print("root: a checkout of another commit or with changed files is refused")
    first = checkout(tmp_path)
    later = time.time() + 60
    wires2x.check_root(tmp_path, first, later)
    with pytest.raises(WiresError, match="older than"):
        wires2x.check_root(tmp_path, first, 0)
    with pytest.raises(WiresError, match="not 0000000000"):
        wires2x.check_root(tmp_path, "0" * 40, later)
    (tmp_path / "circuits" / "slicer.sp").write_text("* changed\n")
    with pytest.raises(WiresError, match="changed tracked files"):
        wires2x.check_root(tmp_path, first, later)
    with pytest.raises(WiresError, match="not a git checkout"):
        wires2x.check_root(tmp_path / "nowhere", first, later)


def report_folder(tmp_path, report, header="header_1x.spice"):
    """A signoff run's folder in a checkout of the case netlists, with the 1x values file."""
    repo = tmp_path / "repo"
    repo.mkdir(parents=True)
    commit = checkout(repo)
    spec = tmp_path / "signoff" / "spec"
    (spec / "offset" / "tt").mkdir(parents=True)
    (spec / "offset" / "tt" / "command.log.cmd").write_text(f"cd {repo} && bash -e -o pipefail -c 'x'\n")
    shutil.copy(CASES / header, spec / "offset" / "tt" / "header.spice")
    scale = 2 if "2x" in header else 1
    (spec / "offset" / "tt" / "command.log").write_text(f"wirescale = {scale}\n")
    shutil.copy(CASES / "values_1x.csv", spec / "values.csv")
    shutil.copy(CASES / report, tmp_path / "signoff" / "report.json")
    return tmp_path / "signoff" / "report.json", commit, repo


def test_report_of_this_commit_gives_its_figures(tmp_path):
    print("report: a report of this commit, made in a clean checkout of it, gives the 1x figures")
    path, commit, repo = report_folder(tmp_path, "report_same.json")
    report, values = wires2x.report_figures(path, commit, CELLS, [("offset", "tt")], repo)
    assert report["verdict"] == "PASS"
    assert wires2x.pick(rows()["slicer_offset"], values, "tt") == pytest.approx(5.1875)


def test_report_of_another_commit_or_wire_load_is_refused(tmp_path):
    path, commit, repo = report_folder(tmp_path / "a", "report_other.json")
    with pytest.raises(WiresError, match="differs from the commit"):
        wires2x.report_figures(path, commit, CELLS, [("offset", "tt")], repo)
    path, commit, repo = report_folder(tmp_path / "b", "report_same.json", "header_2x.spice")
    with pytest.raises(WiresError, match="not 1"):
        wires2x.report_figures(path, commit, CELLS, [("offset", "tt")], repo)


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(WiresError, match="there is no report"):
        wires2x.report_figures(tmp_path / "report.json", "0" * 40, CELLS)
    (tmp_path / "report.json").write_text('{"inputs": ')
    with pytest.raises(WiresError, match="not JSON"):
        wires2x.report_figures(tmp_path / "report.json", "0" * 40, CELLS)


# job limit


def test_job_limit_counts_lanes_apart_and_blocks_twice():
    print("jobs: three lanes beside five other ngspice runs, blocks counting two")
    def run(bench):
        return Run(bench, "tt", 2.0, CASES)
    lanes = [run("lane"), run("lane"), run("lane")]
    assert wires2x.fits(run("lane"), lanes[:2], 3, 5)
    assert not wires2x.fits(run("lane"), lanes, 3, 5)
    others = [run("blocks"), run("blocks")]
    assert wires2x.fits(run("delay"), lanes + others, 3, 5)
    assert not wires2x.fits(run("blocks"), lanes + others, 3, 5)
    assert not wires2x.fits(run("offset"), others + [run("delay")], 3, 5)
    assert wires2x.fits(run("blocks"), [], 3, 1)
    assert not wires2x.fits(run("offset"), [run("blocks")], 3, 1)
    assert not wires2x.fits(run("lane"), [], 0, 5)


# a finished run


def finished(tmp_path, code, values=None, header="header_2x.spice"):
    run = Run("offset", "tt", 2.0, tmp_path)
    spec = run.output / "offset" / "tt_wirescale_2.0"
    spec.mkdir(parents=True)
    shutil.copy(CASES / header, spec / "header.spice")
    (spec / "command.log").write_text(f"wirescale = {2 if '2x' in header else 1}\n")
    if values:
        shutil.copy(CASES / values, run.output / "values.csv")
    (tmp_path / "wires2x.log").write_text("row slicer_offset, met on the schematic: 6.25 mV (at most 8) at tt\n")
    child = subprocess.Popen(["python3", "-c", f"raise SystemExit({code})"])
    _, status, usage = os.wait4(child.pid, 0)
    child.returncode = code
    run.started = time.monotonic()
    wires2x.finish(run, status, usage)
    return run


def test_finished_run_reads_its_values(tmp_path):
    print("finish: a sim that exits 1 on a missed row still gives its figures")
    run = finished(tmp_path, 1, "values_2x.csv")
    assert not run.error and run.code == 1
    assert run.values[("trim_span", "tt wirescale=2.0")] == [61.5]
    assert run.reasons["slicer_offset"].startswith("met on the schematic")


def test_finished_run_fails_without_values_or_on_a_crash(tmp_path):
    print("finish: no values.csv, exit 2 or a 1x deck in a 2x run are failures")
    assert "left no" in finished(tmp_path / "a", 0).error
    assert "exited with 2" in finished(tmp_path / "b", 2, "values_2x.csv").error
    assert "not a number" in finished(tmp_path / "d", 0, "values_text.csv").error
    assert "not 2" in finished(tmp_path / "e", 0, "values_2x.csv", "header_1x.spice").error


def test_rerun_at_1x_is_read_under_its_own_label():
    print("lines: a 1x rerun is read under 'tt wirescale=1.0', never under the 2x label")
    row = rows()["slicer_offset"]
    one = Run("offset", "tt", 1.0, CASES, values={("slicer_offset", "tt wirescale=1.0"): [5.1875]})
    two = Run("offset", "tt", 2.0, CASES, values={("slicer_offset", "tt wirescale=2.0"): [2.6875]})
    line, = wires2x.lines_of([row], ["tt"], {("offset", "tt"): two}, {("offset", "tt"): one}, 1)
    assert (line.one, line.two) == (5.1875, 2.6875)
    assert line.move == pytest.approx(2.5)
    swapped, = wires2x.lines_of([row], ["tt"], {("offset", "tt"): one}, {("offset", "tt"): two}, 1)
    assert swapped.one is None and swapped.two is None
