"""The strobe path over seeds: reading the runs, judging the draws and the table"""

import math

import pytest

from fundq import delay, offset, strobeseeds
from fundq.strobeseeds import Run, RunError, Seed

ROWS = {"delay_step_max_ps": ("delay_step", None, 5.0),
        "delay_range_ps": ("delay_range", 100.0, None),
        "delay_step_min_ps": ("delay_monotonic", 0.0, None)}


def delay_figures(seed, **changes):
    figures = {"seed": seed, "wirescale": 1, "delay_step_max_ps": 4.2, "delay_step_max_code": 119,
               "delay_step_min_ps": 1.6, "delay_step_min_code": 63, "delay_step_min_edge": 1,
               "delay_steps_negative": 0, "delay_range_ps": 320.0, "dcd_max_ps": 1.2, "dcd_max_code": 40,
               "delay_code0_ps": 300.0, "missing_pulses": 0, "cpu_s": 280.0, "exit_status": 0}
    figures.update(changes)
    return figures


def strobe_figures(seed, **changes):
    figures = {"seed": seed, "wirescale": 1, "strobe_dcd_code0_ps": 1.1, "strobe_dcd_code127_ps": -0.8,
               "dqs_dcd_ps": 0.6, "strobe_path_check_ps": 0.5, "cpu_s": 150.0, "exit_status": 0}
    figures.update(changes)
    return figures


def run_text(figures, commit="4f8c165", inputs="0123456789ab clean"):
    lines = [f"# commit {commit}", f"# inputs {inputs}"]
    lines += [f"{name} = {value:g}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def write_runs(folder, seeds, delay_changes=None, strobe_changes=None):
    for seed in seeds:
        delay_run = delay_figures(seed, **(delay_changes or {}).get(seed, {}))
        strobe_run = strobe_figures(seed, **(strobe_changes or {}).get(seed, {}))
        (folder / f"delay_seed{seed}.txt").write_text(run_text(delay_run))
        (folder / f"strobe_seed{seed}.txt").write_text(run_text(strobe_run))


def measured(seed, delay_changes=None, strobe_changes=None):
    return Seed(seed, Run("delay", seed, delay_figures(seed, **(delay_changes or {}))),
                Run("strobe", seed, strobe_figures(seed, **(strobe_changes or {}))))


# reading a run

def test_figures_and_stamps_of_a_run():
    print("strobeseeds: a run file read back")
    figures, stamp = strobeseeds.parse_run("# commit 4f8c165 with changes\n# inputs 0123456789ab dirty\n"
                                           "seed = 7\ndcd_max_ps = 1.17\n\nexit_status = 0\n")
    assert figures == {"seed": 7.0, "dcd_max_ps": 1.17, "exit_status": 0.0}
    assert stamp == {"commit": "4f8c165 with changes", "inputs": "0123456789ab dirty"}


@pytest.mark.parametrize("text", [
    "seed = 7\ndcd_max_ps = one\n",
    "seed = 7\nTraceback (most recent call last):\n",
    "seed = 7\nseed = 8\n",
    "seed = 7\n# a stray comment\n",
    "dcd_max_ps=1.2\n",
])
def test_garbled_run_fails(text):
    print(f"strobeseeds: garbled run {text!r}")
    with pytest.raises(RunError):
        strobeseeds.parse_run(text)


def test_complete_runs_are_read(tmp_path):
    print("strobeseeds: both runs of seed 3")
    write_runs(tmp_path, [3])
    for kind in strobeseeds.KINDS:
        run = strobeseeds.read_run(tmp_path, kind, 3)
        print(f"  {kind}: error {run.error!r}")
        assert not run.failed and run.commit == "4f8c165" and run.inputs == "0123456789ab clean"
    assert strobeseeds.read_run(tmp_path, "delay", 3).figures["dcd_max_ps"] == 1.2


def test_missing_run_fails(tmp_path):
    print("strobeseeds: no file for seed 4")
    with pytest.raises(RunError, match="no run file"):
        strobeseeds.read_run(tmp_path, "delay", 4)
    result, = strobeseeds.gather(tmp_path, [4])
    assert result.failed and "no run file" in result.delay.error and "no run file" in result.strobe.error


def test_garbled_run_is_a_failed_draw(tmp_path):
    print("strobeseeds: a garbled strobe run of seed 5")
    write_runs(tmp_path, [5])
    (tmp_path / "strobe_seed5.txt").write_text("seed = 5\nstrobe_dcd_code0_ps = nope\nexit_status = 0\n")
    result, = strobeseeds.gather(tmp_path, [5])
    assert result.failed and not result.delay.failed and "not a number" in result.strobe.error


@pytest.mark.parametrize("change, reason", [
    ({"exit_status": 1}, "exit status 1"),
    ({"exit_status": None}, "without an exit status"),
    ({"dcd_max_ps": None}, "printed no dcd_max_ps"),
    ({"dcd_max_ps": math.nan}, "not a finite number"),
    ({"seed": 9}, "seed 9"),
])
def test_incomplete_run_fails(tmp_path, change, reason):
    print(f"strobeseeds: delay run with {change}")
    figures = delay_figures(6)
    figures.update(change)
    figures = {name: value for name, value in figures.items() if value is not None}
    (tmp_path / "delay_seed6.txt").write_text(run_text(figures))
    run = strobeseeds.read_run(tmp_path, "delay", 6)
    assert run.failed and reason in run.error


def test_crash_reason_comes_from_the_log(tmp_path):
    print("strobeseeds: the reason of a failed run from its log")
    (tmp_path / "strobe_seed2.txt").write_text("# commit 4f8c165\nseed = 2\ncpu_s = 40\nexit_status = 1\n")
    (tmp_path / "strobe_seed2.log").write_text("characterise: DQS through the ladder\n"
                                               "strobeseeds: failed: dqs_rx never settled\n")
    assert strobeseeds.read_run(tmp_path, "strobe", 2).error == "dqs_rx never settled"
    (tmp_path / "strobe_seed2.log").write_text("Traceback (most recent call last):\nKeyError: 'clk_e'\n")
    assert strobeseeds.read_run(tmp_path, "strobe", 2).error == "KeyError: 'clk_e'"


# judging a draw

def test_limits_come_from_the_locked_rows():
    print("strobeseeds: the delay rows of the locked limits")
    rows = strobeseeds.delay_limits()
    assert rows["delay_step_max_ps"][2] == 5 and rows["delay_step_min_ps"][1] == 0
    assert rows["delay_range_ps"][1] == 100


@pytest.mark.parametrize("delay_changes, strobe_changes, miss", [
    ({}, {}, None),
    ({"delay_step_max_ps": 5.3}, {}, "delay_step"),
    ({"delay_step_min_ps": -0.2, "delay_steps_negative": 1}, {}, "delay_monotonic"),
    ({"delay_range_ps": 95.0}, {}, "delay_range"),
    ({"dcd_max_ps": 3.4}, {}, "line duty-cycle error"),
    ({}, {"strobe_dcd_code0_ps": -3.2}, "code 0"),
    ({}, {"strobe_dcd_code127_ps": 8.1}, "code 127"),
])
def test_a_draw_misses_on_every_limit(delay_changes, strobe_changes, miss):
    print(f"strobeseeds: delay {delay_changes}, strobe {strobe_changes}")
    misses = measured(1, delay_changes, strobe_changes).misses(ROWS)
    if miss is None:
        assert misses == []
    else:
        assert len(misses) == 1 and miss in misses[0]


def test_a_limit_exactly_met_passes():
    print("strobeseeds: figures on their limits")
    assert measured(1, {"delay_step_max_ps": 5.0, "delay_step_min_ps": 0.0, "dcd_max_ps": 3.0},
                    {"strobe_dcd_code0_ps": -3.0}).misses(ROWS) == []


# worst of the draws

@pytest.mark.parametrize("figure, direction, values, expected", [
    ("delay_step_max_ps", "high", (4.1, 4.6), 4.6),
    ("delay_step_min_ps", "low", (1.2, 0.7), 0.7),
    ("delay_range_ps", "low", (318.0, 322.0), 318.0),
    ("dcd_max_ps", "high", (1.1, 2.3), 2.3),
    ("strobe_dcd_code0_ps", "magnitude", (2.5, -3.1), -3.1),
    ("strobe_dcd_code127_ps", "magnitude", (-1.5, 2.0), 2.0),
])
@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_worst_with_its_seed_in_both_orders(figure, direction, values, expected, order):
    seeds = (4, 11) if order == "as given" else (11, 4)
    kind = "strobe" if figure.startswith("strobe") else "delay"
    results = []
    for seed, value in zip((4, 11), values):
        changes = {figure: value}
        results.append(measured(seed, changes if kind == "delay" else {}, changes if kind == "strobe" else {}))
    if order == "reversed":
        results.reverse()
    found = strobeseeds.worst(results, kind, figure, direction)
    print(f"strobeseeds: worst {figure} over seeds {seeds}: {found}")
    assert found == (expected, 4 if values[0] == expected else 11)


def test_a_tie_goes_to_the_first_seed():
    results = [measured(seed, {"dcd_max_ps": 2.0}) for seed in (8, 3)]
    assert strobeseeds.worst(results, "delay", "dcd_max_ps", "high") == (2.0, 8)


def test_worst_skips_failed_draws():
    print("strobeseeds: a failed draw gives no worst figure")
    broken = measured(2, {"dcd_max_ps": 9.0})
    broken.delay.error = "exit status 1"
    results = [broken, measured(5, {"dcd_max_ps": 1.4})]
    assert strobeseeds.worst(results, "delay", "dcd_max_ps", "high") == (1.4, 5)
    broken_too = measured(6)
    broken_too.delay.error = "no run file delay_seed6.txt"
    assert strobeseeds.worst([broken_too], "delay", "dcd_max_ps", "high") is None


def test_most_negative_step():
    monotonic = [measured(1), measured(2, {"delay_step_min_ps": 0.4})]
    assert strobeseeds.worst_step_back(monotonic) is None
    back = [measured(1, {"delay_step_min_ps": -0.1}), measured(2, {"delay_step_min_ps": -0.3}), measured(3)]
    assert strobeseeds.worst_step_back(back) == (-0.3, 2)
    assert strobeseeds.worst_step_back(back[::-1]) == (-0.3, 2)


# the delay bench's figures on one draw

def test_steps_and_worst_duty_code():
    print("strobeseeds: steps and duty-cycle error of a known line")
    ps = 1e-12
    table = {}
    for code in range(delay.CODES):
        rise = (200 + 2 * code) * ps
        table[code] = {"out_rise": rise, "out_fall": rise + 0.5 * ps, "outb_rise": rise}
    table[64]["out_fall"] -= 3 * ps
    table[100]["outb_rise"] += 1.5 * ps
    table[101]["outb_rise"] += 1.5 * ps
    found = strobeseeds.step_extremes(table)
    assert found["delay_step_min_ps"] == pytest.approx(-1.0)
    assert found["delay_step_min_code"] == 63 and delay.EDGES[found["delay_step_min_edge"]] == "out_fall"
    assert found["delay_step_max_ps"] == pytest.approx(5.0)
    assert found["delay_steps_negative"] == 1
    assert strobeseeds.worst_duty_code(table) == 64
    assert delay.figures(table)["delay_step_min_ps"] == pytest.approx(found["delay_step_min_ps"])


def test_steps_need_every_code():
    with pytest.raises(delay.DelayError):
        strobeseeds.step_extremes({0: {label: 0.0 for label in delay.EDGES}})


def test_drawn_deck_places_the_drawn_line():
    print("strobeseeds: the delay bench's deck with the drawn line")
    deck = strobeseeds.drawn_deck("delay_line_xdl")
    calls = [line for line in deck.splitlines() if line.startswith("Xline")]
    assert len(calls) == 1 and calls[0].endswith(" delay_line_xdl")
    assert ".include mismatch.spice" in deck.splitlines()
    assert not deck.splitlines()[0].startswith((".", "*"))


# the table

def test_table_of_every_draw(tmp_path):
    print("strobeseeds: a table of 16 draws with a miss, a crash and a missing run")
    seeds = list(offset.SEEDS)
    write_runs(tmp_path, seeds, delay_changes={5: {"delay_step_min_ps": -0.42, "delay_steps_negative": 2,
                                                   "delay_step_min_code": 7}},
               strobe_changes={9: {"strobe_dcd_code127_ps": -4.4}, 12: {"exit_status": 1}})
    (tmp_path / "delay_seed14.txt").unlink()
    out = tmp_path / "strobe_seeds_ss.md"
    status = strobeseeds.table("ss", 1.0, tmp_path, out)
    text = out.read_text()
    print(text)
    assert status == 1
    assert "Generated by `fundq/strobeseeds.py`" in text and "at commit 4f8c165" in text
    rows = {int(line.split("|")[1]): line for line in text.splitlines()
            if line.startswith("| ") and line.split("|")[1].strip().isdigit()}
    assert sorted(rows) == seeds
    assert "MISS: delay_monotonic" in rows[5] and "2, worst -0.42 ps" in rows[5]
    assert "MISS: path duty-cycle error at code 127" in rows[9]
    assert "FAILED: strobe run: exit status 1" in rows[12]
    assert "FAILED: delay run: no run file" in rows[14]
    assert rows[1].rstrip().endswith("| pass |")
    assert "| most negative step | -0.42 ps | 5 |" in text
    assert "| path duty-cycle error, code 127 | -4.40 ps | 9 |" in text
    assert "12 of 16 draws pass." in text


def test_table_refuses_other_wire_loads(tmp_path):
    print("strobeseeds: a run at 2x wires in a 1x table")
    seeds = list(offset.SEEDS)
    write_runs(tmp_path, seeds, delay_changes={3: {"wirescale": 2}})
    out = tmp_path / "strobe_seeds_ss.md"
    assert strobeseeds.table("ss", 1.0, tmp_path, out) == 1
    assert "wire loads at 2x, not 1x" in out.read_text()


def test_table_of_clean_draws_passes(tmp_path):
    write_runs(tmp_path, list(offset.SEEDS))
    out = tmp_path / "strobe_seeds_ss.md"
    assert strobeseeds.table("ss", 1.0, tmp_path, out) == 0
    text = out.read_text()
    assert "16 of 16 draws pass." in text and "none, every measured draw is monotonic" in text


# a run's own output read back

def run_file(tmp_path, capsys, kind, seed, status):
    out, err = capsys.readouterr()
    (tmp_path / f"{kind}_seed{seed}.txt").write_text(out + f"exit_status = {status}\n")
    (tmp_path / f"{kind}_seed{seed}.log").write_text(err)
    return strobeseeds.read_run(tmp_path, kind, seed)


def test_a_run_prints_what_the_table_reads(tmp_path, capsys, monkeypatch):
    found = {key: value for key, value in delay_figures(7).items() if key not in ("seed", "wirescale", "exit_status")}
    monkeypatch.setattr(strobeseeds, "run_delay", lambda corner, folder, seed: dict(found))
    status = strobeseeds.run("delay", "ss", 7, tmp_path / "delay_seed7")
    run = run_file(tmp_path, capsys, "delay", 7, status)
    print(f"strobeseeds: a delay run's output read back, error {run.error!r}")
    assert status == 0 and not run.failed and run.figures["dcd_max_ps"] == 1.2
    assert run.commit and run.inputs


def test_a_lost_pulse_is_a_failed_run(tmp_path, capsys, monkeypatch):
    def lose(corner, folder, seed):
        raise delay.LostPulse([120, 121])
    monkeypatch.setattr(strobeseeds, "run_delay", lose)
    status = strobeseeds.run("delay", "ss", 8, tmp_path / "delay_seed8")
    run = run_file(tmp_path, capsys, "delay", 8, status)
    print(f"strobeseeds: a delay run that lost pulses: {run.error}")
    assert status == 1 and run.failed and "pulses lost or added at 2 codes" in run.error
    assert run.figures["missing_pulses"] == 2


def test_a_strobe_that_never_settles_is_a_failed_run(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(strobeseeds.characterise, "measure_strobe",
                        lambda corner, folder: (None, {"dqs_settle_ns": 1e6, "strobe_toggles": 0}))
    status = strobeseeds.run("strobe", "ss", 10, tmp_path / "strobe_seed10")
    run = run_file(tmp_path, capsys, "strobe", 10, status)
    print(f"strobeseeds: a strobe run whose dqs_rx never settles: {run.error}")
    assert status == 1 and run.failed and "never settled" in run.error
    assert strobeseeds.characterise.seed() == 10
