"""Training figures of the blocks bench"""

import pytest

from fundq import blocks
from fundq.spice import SimulationError


def result(**extra):
    found = {"train_cold_us": 11.3, "wake_ns": 21.3, "code_pu": 22, "code_pd": 24, "vref_code": 32,
             "trim_even_0": 5, "trim_odd_0": 70, "delay_code_0": 19, "slip_0": 15, "dca_code_0": 6, "bound": 0.0,
             "checks": 10.0, "failed_checks": []}
    found.update(extra)
    return found


def test_clean_training_counts_no_failure():
    print("blocks: a training with every check passed")
    figures, codes = blocks.training_figures(result())
    assert figures["training_failed_checks"] == 0
    assert figures["training_checks"] == 10
    assert codes["pd"] == 24 and codes["delay"] == 19 and codes["dca"] == 6


@pytest.mark.parametrize("failed", [
    ["train.zq_pull_up: code 29, nearest 240 ohm 25"],
    ["train.wake: STATUS 0x008 after 1000.0 ns", "train.model_assertions: 3 violated assertions"],
])
def test_each_failed_check_is_counted(failed):
    print(f"blocks: a training with {len(failed)} failed checks")
    figures, _ = blocks.training_figures(result(failed_checks=failed))
    assert figures["training_failed_checks"] == len(failed)


def test_a_run_ended_by_its_bound_counts():
    print("blocks: a training ended by its bound")
    figures, _ = blocks.training_figures(result(bound=1.0, failed_checks=["train.bound: the run reached its bound"]))
    assert figures["training_failed_checks"] == 1
    assert figures["bound"] == 1


@pytest.mark.parametrize("missing", ["checks", "failed_checks"])
def test_training_without_its_check_count_fails(missing):
    print(f"blocks: a training result without {missing}")
    found = result()
    del found[missing]
    with pytest.raises(SimulationError, match="count of its checks"):
        blocks.training_figures(found)


def test_the_training_row_gates_the_count():
    import tomllib
    from pathlib import Path
    print("blocks: the configuration's row on failed training checks")
    config = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "fundq.toml").read_text())
    rows = {row["name"]: row for row in config.get("spec", [])}
    assert rows["training_checks"]["figure"] == "blocks.training_failed_checks"
    assert rows["training_checks"]["max"] == 0
