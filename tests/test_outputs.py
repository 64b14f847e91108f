"""Analog-side outputs from flops: the netlist check and the logic"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fundq import outputs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "outputs"
PORTS = ["en_o", "code_o", "tie_o"]


def run(*args):
    done = subprocess.run([sys.executable, "-m", "fundq.outputs", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=700)
    print(done.stderr, file=sys.stderr)
    return done


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def test_logic_drives_the_analog_side_from_flops():
    done = run()
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "analog_outputs_not_from_flops") == 0
    # 16 bytes and the strobe byte of 8 bits, 16 x 14 trim bits, 16 x 7 delay bits, 16 x 4 adjuster bits and the rest
    assert figure(done.stdout, "analog_outputs") == 592


def test_flopped_case_passes(tmp_path):
    done = run("--rtl", str(CASES / "flopped.sv"), "--top", "outputs_case", "--ports", *PORTS)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "analog_outputs") == 4
    assert figure(done.stdout, "analog_outputs_not_from_flops") == 0
    assert "tie_o[0] is a constant" in done.stderr


def test_decoded_enable_and_passed_input_fail():
    done = run("--rtl", str(CASES / "decoded.sv"), "--top", "outputs_case", "--ports", *PORTS)
    assert done.returncode == 1
    # en_o from a compare, code_o[0] straight from go_i; code_o[1] is a flop's Q
    assert figure(done.stdout, "analog_outputs_not_from_flops") == 2
    assert "en_o[0] is driven by" in done.stderr
    assert "code_o[0] is driven by an input port" in done.stderr
    assert "code_o[1]" not in done.stderr


def test_missing_port_fails():
    done = run("--rtl", str(CASES / "flopped.sv"), "--top", "outputs_case", "--ports", "en_o", "gate_o")
    assert done.returncode == 1
    assert "no port gate_o" in done.stderr
    assert "analog_outputs" not in done.stdout


def test_missing_source_fails(tmp_path):
    done = run("--rtl", str(tmp_path / "absent.sv"), "--top", "outputs_case")
    assert done.returncode == 1
    assert "missing sources" in done.stderr


def netlist(cell_type, pin, direction="output"):
    return {"modules": {"top": {
        "ports": {"go_i": {"direction": "input", "bits": [2]}, "en_o": {"direction": "output", "bits": [5]}},
        "cells": {"u": {"type": cell_type, "port_directions": {pin: direction, "D": "input"},
                        "connections": {pin: [5], "D": [2]}}}}}}


@pytest.mark.parametrize("cell_type", ["$adff", "$dff", "$adffe", "$sdff", "$_DFF_PN0_"])
def test_flop_types_count(cell_type):
    assert outputs.check_netlist(netlist(cell_type, "Q"), "top", ["en_o"])[1] == []


@pytest.mark.parametrize("cell_type, pin", [("$dlatch", "Q"), ("$mux", "Y"), ("$adff", "QN"), ("$and", "Y")])
def test_other_drivers_fail(cell_type, pin):
    checked, bad, _ = outputs.check_netlist(netlist(cell_type, pin), "top", ["en_o"])
    assert checked == 1 and len(bad) == 1


def test_undriven_output_fails():
    garbled = netlist("$adff", "Q", direction="input")
    assert outputs.check_netlist(garbled, "top", ["en_o"])[1] == [("en_o[0]", "nothing")]


@pytest.mark.parametrize("broken", [{"modules": {}}, {"modules": {"top": {"ports": {}, "cells": {}}}}])
def test_garbled_netlist_fails(broken):
    with pytest.raises(outputs.OutputCheckError):
        outputs.check_netlist(broken, "top", ["en_o"])


def test_cell_without_directions_fails():
    broken = netlist("$adff", "Q")
    del broken["modules"]["top"]["cells"]["u"]["port_directions"]
    with pytest.raises(outputs.OutputCheckError):
        outputs.check_netlist(broken, "top", ["en_o"])
