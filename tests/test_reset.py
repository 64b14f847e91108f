"""Reset test of the logic and its own checks"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fundq import reset

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_reset(tmp_path, *args, env=None):
    done = subprocess.run([sys.executable, "-m", "fundq.reset", "--folder", str(tmp_path / "run"), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    print(done.stderr, file=sys.stderr)
    return done


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


def test_logic_has_no_unknown_output(tmp_path):
    done = run_reset(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "unknown_outputs") == 0
    assert figure(done.stdout, "cpu_s") > 0


def test_unreset_register_is_counted(tmp_path):
    # the 2-bit tap flop is unknown in reset and after it
    done = run_reset(tmp_path, "--rtl", str(CASES / "reset_unknown_logic.sv"))
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "unknown_outputs") == 4
    assert "tap_o" in done.stderr


def test_build_failure_fails(tmp_path):
    done = run_reset(tmp_path, "--rtl", str(CASES / "reset_broken_logic.sv"))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_run_without_figure_fails(tmp_path):
    done = run_reset(tmp_path, "--rtl", str(CASES / "reset_early_finish_logic.sv"))
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_missing_source_fails(tmp_path):
    done = run_reset(tmp_path, "--rtl", str(CASES / "no_such_module.sv"))
    assert done.returncode != 0


def test_missing_simulator_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = run_reset(tmp_path, env=env)
    assert done.returncode != 0
    assert "iverilog is not on PATH" in done.stderr


def test_garbled_log_is_refused():
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown_outputs = 3\n")
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown tap_o 2\n")
    with pytest.raises(reset.ResetTestError):
        reset.parse("unknown_outputs = x\n")
    assert reset.parse("unknown in reset tap_o 2\nunknown after reset tap_o 2\nunknown_outputs = 4\n")[0] == 4
