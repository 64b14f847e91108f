"""The blocks bench over seeds: reading a run and judging a draw"""

import pytest

from fundq import blockseeds


def test_figures_of_a_run():
    print("blockseeds: figures printed by a blocks run")
    text = "wirescale = 1\nline_pulse_margin_ps = 16.7272\ntraining_failed_checks = 2\nnot a figure\n"
    assert blockseeds.parse(text) == {"wirescale": 1.0, "line_pulse_margin_ps": 16.7272,
                                      "training_failed_checks": 2.0}


def test_garbled_figure_fails():
    print("blockseeds: a figure that is no number")
    with pytest.raises(ValueError):
        blockseeds.parse("training_failed_checks = two\n")


@pytest.mark.parametrize("figures, error, passed", [
    ({"training_failed_checks": 0, "line_pulse_margin_ps": 5.0}, "", True),
    ({"training_failed_checks": 1, "line_pulse_margin_ps": 5.0}, "", False),
    ({"training_failed_checks": 0, "line_pulse_margin_ps": -0.5}, "", False),
    ({"training_failed_checks": 0}, "", False),
    ({"training_failed_checks": 0, "line_pulse_margin_ps": 5.0}, "exit status 1", False),
])
def test_a_draw_passes_only_with_no_failed_check_and_a_positive_margin(figures, error, passed):
    print(f"blockseeds: {figures}, error {error!r}")
    assert blockseeds.Result(1, figures, (), error).passed == passed


def test_failed_checks_are_read_from_the_log():
    log = ("blocks: model check failed: train.train_done: STATUS 0x302 after 11.50 us\n"
           "blocks: model check failed: train.model_assertions: 10 violated assertions\n")
    assert blockseeds.FAILED_CHECK.findall(log) == ["train.train_done", "train.model_assertions"]
