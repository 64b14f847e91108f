"""Assertions of the block models, each made to fire on its own"""

import re
import sys
from pathlib import Path

import pytest

from fundq import model

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_simple.txt"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("assertions")
    print(f"test_model_assertions: building the assertion bench in {folder}", file=sys.stderr)
    return model.build(folder, "assertions")


def run(binary, case):
    import subprocess
    print(f"test_model_assertions: case {case}", file=sys.stderr)
    done = subprocess.run([str(binary), f"+params={PARAMS}", f"+case={case}"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"case {case} done" in done.stdout, done.stdout
    fired = {name: int(count) for name, count in re.findall(r"^fired (\S+) = (\d+)$", done.stdout, re.M)}
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)}
    assert figures["assertions"] == sum(fired.values())
    return fired, figures


def test_clean_strobe_path_fires_none(binary):
    fired, figures = run(binary, "clean")
    assert fired == {}
    # the chain ran: slicer decisions and ck8 from div8 after its restart
    assert figures["decisions"] > 20
    assert figures["ck8_rises"] >= 2
    # and the serializer launched every byte of its clock
    assert figures["launches"] == 12


@pytest.mark.parametrize("case, name", [
    ("narrow_pulse", "delay_line.min_pulse"),
    ("early_use", "dqs_rx.settled_before_use"),
    ("restart_unseen", "div8.restart_seen"),
    ("ck8_at_edge", "demux8.ck8_clear"),
    ("short_high", "demux8.retime_clear"),
    ("short_phase", "slicer.clock_phase"),
    ("late_byte", "ser.phase_order"),
    ("leg_overlap", "driver_leg.pu_pd_overlap"),
    ("leg_code", "driver_leg.code_range"),
    ("vref_unsettled", "vref_dac.settled_before_use"),
    ("zq_early_read", "zq.cmp_settled"),
    ("zq_trim_in_search", "zq.cmp_settled"),
    ("zq_code", "zq.code_range"),
    ("bad_tap", "slice.code_range"),
])
def test_each_assertion_fires_alone(binary, case, name):
    fired, _ = run(binary, case)
    assert set(fired) == {name}
    assert fired[name] >= 1
