"""Tests of the model's parameter reader, pulse sum, POD divider, eye and bench parsing"""

import shutil
import sys

import numpy as np
import pytest

from fundq import model

CASES = model.ROOT / "tests" / "cases"
SIMPLE = CASES / "model_params_simple.txt"
UI_PS = 83.333


def progress(message):
    print(message, file=sys.stderr, flush=True)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    assert shutil.which("verilator"), "verilator is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    progress(f"test_model: building the replay bench in {folder}")
    model.build(folder / "replay", "replay")
    return folder


def replay_at(work, victim, near, far, code_pd=20, code_pu=20, tap=0, phase_ps=0.0):
    t, v = model.replay(SIMPLE, work, victim, near, far, phase_ps, code_pd, code_pu, tap)
    return lambda time_ps: float(np.interp(time_ps * 1e-12, t, v))


def test_reader_takes_the_simple_tables(work):
    assert model.check_params(SIMPLE, work)


@pytest.mark.parametrize("name, message", [
    ("model_params_missing.txt", "missing high_v"),
    ("model_params_nonmonotonic.txt", "leg_pd_g_s is not monotonic rising at index 31"),
    ("model_params_garbled.txt", "is not 'name index value'"),
])
def test_reader_refuses_a_bad_file(work, name, message):
    progress(f"test_model: reader on {name}")
    with pytest.raises(model.ModelError, match=message):
        model.check_params(CASES / name, work)


def test_reader_refuses_a_missing_file(work, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.check_params(tmp_path / "none.txt", work)


def test_pulse_sum_of_single_bits(work):
    # one low bit on the victim at UI 4, on the near aggressor at UI 10, on the far one at UI 14
    victim = [1] * 24
    near = [1] * 24
    far = [1] * 24
    victim[4] = near[10] = far[14] = 0
    v = replay_at(work, victim, near, far)
    assert v(4 * UI_PS + 140) == pytest.approx(0.5, abs=1e-6)
    assert v(10 * UI_PS + 140) == pytest.approx(0.71, abs=1e-6)
    assert v(14 * UI_PS + 140) == pytest.approx(0.696, abs=1e-6)
    assert v(6 * UI_PS + 140) == pytest.approx(0.7, abs=1e-6)
    assert v(4 * UI_PS + 90) == pytest.approx(0.7, abs=1e-6)


def test_pulse_sum_follows_the_launch_phase(work):
    victim = [1] * 16
    victim[4] = 0
    v = replay_at(work, victim, [1] * 16, [1] * 16, phase_ps=30.0)
    assert v(4 * UI_PS + 125) == pytest.approx(0.7, abs=1e-6)
    assert v(4 * UI_PS + 140) == pytest.approx(0.5, abs=1e-6)
    assert v(4 * UI_PS + 205) == pytest.approx(0.5, abs=1e-6)


def test_pod_divider_scales_the_swing(work):
    # 6 legs at 5.1667 mS against 4 at 3.1667 mS: 0.7 * 0.031 / 0.043667 = 0.49695 V of swing,
    # against 0.42 V at the 240 ohm codes, so the 0.2 V dip becomes 0.23664 V
    victim = [1] * 16
    victim[4] = 0
    v = replay_at(work, victim, [1] * 16, [1] * 16, code_pd=30, code_pu=10)
    assert v(4 * UI_PS + 140) == pytest.approx(0.7 - 0.23664, abs=2e-5)
    swapped = replay_at(work, victim, [1] * 16, [1] * 16, code_pd=10, code_pu=30)
    assert swapped(4 * UI_PS + 140) == pytest.approx(0.7 - 0.2 * 0.7985, abs=2e-4)


def test_post_cursor_tap_takes_the_previous_bit(work):
    # One of six legs carries the inverse of the bit before: every high bit after a
    # high bit pulls 1/6 of the dip, the bit after the low one pulls nothing. The
    # quiet aggressors pull 1/6 as well, which adds (10 - 4) / 6 mV.
    victim = [1] * 16
    victim[4] = 0
    v = replay_at(work, victim, [1] * 16, [1] * 16, tap=1)
    assert v(4 * UI_PS + 140) == pytest.approx(0.501, abs=1e-6)
    assert v(5 * UI_PS + 140) == pytest.approx(0.701, abs=1e-6)
    assert v(8 * UI_PS + 140) == pytest.approx(0.701 - 0.2 / 6, abs=1e-6)


def test_eye_counts_the_next_bit(work):
    # The next bit's -0.1 V shelf reaches the sample at 60 ps of its own age, so at
    # 0.65 V the eye is open from phase 98.667 to 140.667 ps (22 phases of 2 ps).
    # Without the later bit it would stay open to 180.667 ps, centre 139.667 ps.
    centre, width = model.eye(CASES / "model_params_precursor.txt", work, 0.65, 20, 20, 0)
    assert centre == pytest.approx(119.667, abs=0.01)
    assert width == pytest.approx(44.0, abs=0.01)


@pytest.mark.parametrize("name, centre", [
    ("model_params_notch_early.txt", 127.667),
    ("model_params_notch_late.txt", 111.667),
])
def test_eye_takes_the_wider_run(work, name, centre):
    # a notch splits the open phases into runs of 7 and 14, in either order
    progress(f"test_model: eye on {name}")
    found = model.eye(CASES / name, work, 0.65, 20, 20, 0)
    assert found == pytest.approx((centre, 28.0), abs=0.01)


def test_eye_below_the_zeros_is_closed(work):
    assert model.eye(CASES / "model_params_precursor.txt", work, 0.45, 20, 20, 0) is None


def test_eye_refuses_a_missing_file(work, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open"):
        model.eye(tmp_path / "none.txt", work, 0.65, 20, 20, 0)


def test_replay_refuses_bad_bits(work):
    with pytest.raises(model.ModelError, match="whole number of bytes"):
        model.replay(SIMPLE, work, [1] * 12, [1] * 12, [1] * 12, 0.0, 20, 20, 0)
    with pytest.raises(model.ModelError, match="differ in length"):
        model.replay(SIMPLE, work, [1] * 16, [1] * 8, [1] * 16, 0.0, 20, 20, 0)
    with pytest.raises(model.ModelError, match="0 or 1"):
        model.replay(SIMPLE, work, [2] * 16, [1] * 16, [1] * 16, 0.0, 20, 20, 0)
    with pytest.raises(model.ModelError, match="tap 3"):
        model.replay(SIMPLE, work, [1] * 16, [1] * 16, [1] * 16, 0.0, 20, 20, 3)


def test_bench_log_is_parsed():
    text = ("check cold.zq_pull_up = pass : code 18\n"
            "check cold.prbs_traffic = FAIL : 3 errors\n"
            "figure train_cold_us = 9.5\n"
            "case cold done checks=2 failures=1\n")
    checks, figures, _ = model.parse_run(text, "cold")
    assert checks == [("cold.zq_pull_up", True, "code 18"), ("cold.prbs_traffic", False, "3 errors")]
    assert figures == {"train_cold_us": 9.5}


@pytest.mark.parametrize("text, message", [
    ("check cold.zq_pull_up = pass : code 18\n", "without its closing line"),
    ("check cold.zq = maybe : x\ncase cold done checks=1 failures=0\n", "unparsed check"),
    ("figure train_cold_us = fast\ncase cold done checks=0 failures=0\n", "unparsed figure"),
    ("check cold.zq = FAIL : x\ncase cold done checks=1 failures=0\n", "counts 1 checks and 0 failures"),
])
def test_bench_log_refuses_a_broken_run(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.parse_run(text, "cold")
