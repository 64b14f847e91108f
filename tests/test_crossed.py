"""Crossed-corner table"""

import json
import math
import shutil
import subprocess

import pytest

from fundq import crossed, driver, spice


def result(bench, corner, figures, error=""):
    return crossed.Result(bench, corner, figures, 1.0, error, {}, "python3 -m fundq.crossed", "2026-12-20", "abc1234")


# judging against limits


def test_judge_inside_and_outside_a_maximum():
    print("judge: a delay step of 2.5 ps passes 5 ps, twice the limit misses")
    assert crossed.judge(2.5, high=5) == "pass"
    assert crossed.judge(10.0, high=5) == "miss"


def test_judge_catches_a_swapped_sign():
    print("judge: a trim span of -45 mV misses a 40 mV minimum")
    assert crossed.judge(45.0, low=40) == "pass"
    assert crossed.judge(-45.0, low=40) == "miss"


def test_judge_two_sided_limit_in_both_orders():
    print("judge: codes 0 and 63 miss 1 to 62, whichever end")
    assert crossed.judge(0, 1, 62) == "miss"
    assert crossed.judge(63, 1, 62) == "miss"
    assert crossed.judge(31, 1, 62) == "pass"


def test_judge_missing_or_garbled_value_is_a_miss():
    print("judge: no value, NaN and infinity are misses, never passes")
    assert crossed.judge(None, high=5) == "miss"
    assert crossed.judge(float("nan"), high=5) == "miss"
    assert crossed.judge(float("inf"), low=0) == "miss"
    assert crossed.judge(None) == "miss"


def test_judge_without_limit_reports_only():
    assert crossed.judge(3.0) == ""


# leg flatness


def test_flatness_known_answer():
    print("flatness: 220 to 249 ohm around 240 ohm is 20/240")
    assert crossed.flatness_pct(220.0, 249.0, 240.0) == pytest.approx(100 * 20 / 240)


def test_flatness_takes_the_worse_side_in_both_orders():
    print("flatness: the larger deviation wins whether it is above or below")
    above = crossed.flatness_pct(230.0, 288.0, 240.0)
    below = crossed.flatness_pct(192.0, 250.0, 240.0)
    assert above == pytest.approx(20.0)
    assert below == pytest.approx(20.0)
    assert crossed.flatness_pct(235.0, 245.0, 240.0) < 3


def test_flatness_refuses_a_zero_middle():
    with pytest.raises(spice.SimulationError):
        crossed.flatness_pct(1.0, 2.0, 0.0)


# corners


def test_crossed_corner_header():
    print("corner: ss_cold_high is the slow models at 0 C and 0.735 V with 1.2x passives")
    corner = crossed.make("ss_cold_high")
    text = corner.header_text()
    assert "7nm_SS.pm" in text
    assert ".temp 0\n" in text
    assert ".param vdd=0.735" in text
    assert ".param rscale=1.2" in text and ".param cscale=1.2" in text


def test_passives_cross_against_the_transistors():
    slow = crossed.make("ss_passives_low")
    fast = crossed.make("ff_passives_high")
    assert (slow.process, slow.temp, slow.vdd, slow.params["rscale"]) == ("ss", 100, 0.665, 0.8)
    assert (fast.process, fast.temp, fast.vdd, fast.params["cscale"]) == ("ff", 0, 0.735, 1.2)


def test_locked_corner_matches_the_table(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    built = crossed.make("ss")
    locked = spice.Corner("ss")
    assert (built.process, built.vdd, built.temp) == (locked.process, locked.vdd, locked.temp)
    assert built.params["rscale"] == locked.params["rscale"] == 1.2


def test_unknown_corner_and_kit_fail():
    with pytest.raises(SystemExit):
        crossed.make("nokit_hot")
    with pytest.raises(SystemExit):
        spice.make_corner("x", "nokit", 0.7, 25, 1, 1)


# leg search


def test_leg_search_finds_the_code_at_240_ohm(monkeypatch, tmp_path):
    print("leg search: linear legs reach 240 ohm at codes 48 (pd) and 15 (pu)")

    def fake(folder, codes):
        figures = {}
        for leg, slope, start in (("pd", 5.0, 480.0), ("pu", 4.0, 300.0)):
            middle = start - slope * codes[leg]
            figures.update({f"leg_{leg}_mid_ohm": middle, f"leg_{leg}_min_ohm": 0.9 * middle,
                            f"leg_{leg}_max_ohm": 1.05 * middle})
        return figures

    monkeypatch.setattr(driver, "leg_figures", fake)
    found = crossed.search_legs(tmp_path)
    assert found["leg_pd_code"] == 48
    assert found["leg_pu_code"] == 15
    assert found["leg_pd_flat_pct"] == pytest.approx(10.0)


# pad


def test_pad_error_against_the_scaled_nominal(monkeypatch, tmp_path):
    print("pad: 240 fF at cscale 1.2 is on target, 480 fF is 100 % over")
    corner = crossed.make("ss_cold_high")
    monkeypatch.setattr(spice, "prepare", lambda folder, corner: folder)
    monkeypatch.setattr(spice, "run", lambda deck, folder, expect=(): {"pad_ff": 240.0})
    assert crossed.run_pad(corner, tmp_path)["pad_error_pct"] == pytest.approx(0.0, abs=1e-9)
    monkeypatch.setattr(spice, "run", lambda deck, folder, expect=(): {"pad_ff": 480.0})
    assert crossed.run_pad(corner, tmp_path)["pad_error_pct"] == pytest.approx(100.0)


# table


ROWS = [crossed.Row("dqs_rx", "duty-cycle distortion", "dqs_rx", "dqsrx_dcd_ps", "ps", None, 3, "architecture"),
        crossed.Row("dqs_rx", "delay", "dqs_rx", "dqsrx_delay_ps", "ps")]


def test_table_marks_each_cell():
    print("table: a pass, a miss, a run that failed and a run that is missing")
    results = {("dqs_rx", "tt"): result("dqs_rx", "tt", {"dqsrx_dcd_ps": 0.2, "dqsrx_delay_ps": 60.0}),
               ("dqs_rx", "ss"): result("dqs_rx", "ss", {"dqsrx_dcd_ps": 6.0, "dqsrx_delay_ps": 80.0}),
               ("dqs_rx", "ff"): result("dqs_rx", "ff", {}, error="SimulationError: dqs_rx.sp: ngspice failed")}
    text = crossed.render(results, ROWS, ["tt", "ss", "ff", "ff_hot_low"], "abc1234", "2026-12-20")
    assert text.splitlines()[0].startswith("Generated by fundq/crossed.py on 2026-12-20 from commit abc1234")
    row = next(line for line in text.splitlines() if line.startswith("| dqs_rx | duty-cycle"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[4:] == ["0.2 pass", "6 miss", "miss (did not run)", "not run"]
    found = crossed.misses(ROWS, results, ["tt", "ss", "ff"])
    assert len(found) == 2
    assert any("at ss: 6 ps" in item for item in found)
    assert any("dqs_rx at ff did not run" in item for item in found)


def test_missing_figure_is_a_miss():
    results = {("dqs_rx", "tt"): result("dqs_rx", "tt", {"dqsrx_delay_ps": 60.0})}
    found = crossed.misses(ROWS, results, ["tt"])
    assert found == ["dqs_rx, duty-cycle distortion, at tt: no figure against <= 3 ps"]
    assert crossed.cell(ROWS[0], results[("dqs_rx", "tt")]) == "miss (no figure)"


def test_worst_of_two_corners_in_both_orders():
    print("table: the corner over the limit is named whichever corner comes first")
    for order in (["tt", "ss"], ["ss", "tt"]):
        results = {("dqs_rx", "tt"): result("dqs_rx", "tt", {"dqsrx_dcd_ps": 1.0, "dqsrx_delay_ps": 1.0}),
                   ("dqs_rx", "ss"): result("dqs_rx", "ss", {"dqsrx_dcd_ps": 4.0, "dqsrx_delay_ps": 1.0})}
        found = crossed.misses(ROWS, results, order)
        assert len(found) == 1 and "at ss" in found[0]


def test_redesigned_blocks_run_last():
    order = crossed.jobs_in_order(list(crossed.BENCHES), crossed.corner_names())
    benches = [bench for bench, corner in order]
    first_late = min(benches.index("slicer"), benches.index("delay"))
    assert all(bench in crossed.LAST for bench in benches[first_late:])
    assert order[0][1] in crossed.CROSSED
    assert len(order) == len(crossed.BENCHES) * 7


# saved results


def test_result_round_trip(tmp_path):
    saved = result("ser", "ff_hot_low", {"ser_errors": 0.0})
    saved.save(tmp_path / "result.json")
    assert crossed.Result.load(tmp_path / "result.json") == saved


def test_garbled_or_missing_result_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{\"bench\": \"ser\", ")
    with pytest.raises(spice.SimulationError):
        crossed.Result.load(tmp_path / "bad.json")
    (tmp_path / "short.json").write_text(json.dumps({"bench": "ser"}))
    with pytest.raises(spice.SimulationError):
        crossed.Result.load(tmp_path / "short.json")
    with pytest.raises(spice.SimulationError):
        crossed.Result.load(tmp_path / "absent.json")


def test_every_row_names_a_known_bench():
    for row in crossed.ROWS:
        assert row.bench in crossed.RUNNERS
        assert row.low is None or row.high is None or row.low < row.high
        assert not (row.low is None and row.high is None and row.source)
    assert not math.isnan(crossed.CROSSED["ff_hot_low"][1])


# word check of the div8 and demux8 bench


SENT = [int(bit) for bit in
        "111111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101"]
CK8_PERIOD = 1.3333e-9
CK8_FIRST = 1.0e-9


def word_deck(words, ck8_rises=6, late_bit=None):
    """A source-only circuit that hands the bench's word check the given 16-bit words."""
    control = (spice.ROOT / "benches" / "rxdig.sp").read_text()
    control = control[control.index(".control"):]
    lines = ["word check", "Vdd vdd 0 0.7"]
    period = CK8_PERIOD
    edges = [CK8_FIRST + k * period for k in range(ck8_rises)]
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 10e-12:.4e} 0", f"{edge + 10e-12:.4e} 0.7",
                   f"{edge + period / 2 - 10e-12:.4e} 0.7", f"{edge + period / 2 + 10e-12:.4e} 0"]
    lines.append("Vck8 ck8 0 pwl(" + " ".join(points) + ")")

    # word n is presented from 0.5 ns before ck8 rise n + 1 onwards
    for side, offset in (("e", 0), ("o", 1)):
        for k in range(8):
            events = [(CK8_FIRST + (index + 1) * period - 0.5e-9, 0.7 * word[2 * k + offset])
                      for index, word in enumerate(words)]
            if late_bit == (side, k):
                events.append((CK8_FIRST + 2 * period + 0.1e-9, 0.7 * (1 - words[1][2 * k + offset])))
            level = 0.0
            points = [f"0 {level}"]
            for change, new in sorted(events):
                points += [f"{change - 10e-12:.4e} {level}", f"{change + 10e-12:.4e} {new}"]
                level = new
            lines.append(f"V{side}{k} {side}{k} 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n" + control


def word_figures(tmp_path, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "words.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "words.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    text = done.stdout
    figures = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, text


def stream_words(first, count=5):
    return [SENT[first + 16 * n:first + 16 * (n + 1)] for n in range(count)]


def test_word_check_known_stream(tmp_path):
    print("word check: five words from bit 4 of the stream give no errors and first bit 4")
    figures, _ = word_figures(tmp_path, word_deck(stream_words(4)))
    assert figures["rxdig_first_bit"] == 4
    assert figures["rxdig_word_errors"] == 0
    assert figures["rxdig_words_checked"] == 4
    assert figures["rxdig_unstable_bits"] == 0


def test_word_check_counts_a_flipped_bit(tmp_path):
    print("word check: one flipped bit in the fourth word is one word in error")
    words = stream_words(10)
    words[3] = list(words[3])
    words[3][5] = 1 - words[3][5]
    figures, _ = word_figures(tmp_path, word_deck(words))
    assert figures["rxdig_first_bit"] == 10
    assert figures["rxdig_word_errors"] == 1


def test_word_check_swapped_slicers_fail(tmp_path):
    print("word check: even and odd swapped find no alignment, every word counts as an error")
    words = [[word[k ^ 1] for k in range(16)] for word in stream_words(4)]
    figures, _ = word_figures(tmp_path, word_deck(words))
    assert figures["rxdig_first_bit"] == -1
    assert figures["rxdig_word_errors"] == 4


def test_word_check_flags_a_bit_moving_near_ck8(tmp_path):
    print("word check: a bit that moves 100 ps after ck8 is unstable")
    figures, _ = word_figures(tmp_path, word_deck(stream_words(4), late_bit=("o", 3)))
    assert figures["rxdig_unstable_bits"] >= 1


def test_word_check_missing_ck8_edge_is_an_error(tmp_path):
    print("word check: too few ck8 edges print an error that the runner rejects")
    _, text = word_figures(tmp_path, word_deck(stream_words(4), ck8_rises=4))
    assert spice.ERRORS.search(text)


def test_render_tables_saved_results(tmp_path, monkeypatch):
    print("render: saved results of two corners make one table, and a miss sets the exit code")
    for corner, dcd in (("tt", 0.2), ("ff_hot_low", 4.5)):
        folder = tmp_path / corner / "dqs_rx"
        folder.mkdir(parents=True)
        result("dqs_rx", corner, {"dqsrx_dcd_ps": dcd, "dqsrx_small_dcd_ps": 0.1, "dqsrx_settle_ns": 0.1,
                                  "dqsrx_small_settle_ns": 0.1, "dqsrx_delay_ps": 40.0}).save(folder / "result.json")
    out = tmp_path / "table.md"
    monkeypatch.setattr("sys.argv", ["crossed", "--render", "--work", str(tmp_path), "--out", str(out)])
    assert crossed.main() == 1
    text = out.read_text()
    assert "| ff_hot_low | tt |" in text
    assert "dqs_rx, duty-cycle distortion, 0.35 to 0.60 V, at ff_hot_low: 4.5 ps against <= 3 ps" in text


def test_render_without_results_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["crossed", "--render", "--work", str(tmp_path), "--out", str(tmp_path / "t.md")])
    with pytest.raises(SystemExit):
        crossed.main()
    assert not (tmp_path / "t.md").exists()
