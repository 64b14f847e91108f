"""Unit testbenches of the logic in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fundq.prbs import prbs7_words

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
UNIT = ROOT / "tb" / "unit"


def simulate(tmp_path, top, modules):
    """Build one testbench with the package and the modules it needs, run it, return its log."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    sources = [RTL / "fundq_pkg.sv"] + [RTL / f"{name}.sv" for name in modules] + [UNIT / f"{top}.sv"]
    image = tmp_path / f"{top}.vvp"
    print(f"building {top}", file=sys.stderr)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(s) for s in sources],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    print(f"running {top}", file=sys.stderr)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert "done = 1" in done.stdout, f"{top} ended early:\n{done.stdout[-2000:]}"
    return done.stdout


def figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.M)}


@pytest.fixture(scope="module")
def prbs_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("prbs7"), "prbs7_tb", ["prbs7"])


@pytest.mark.parametrize("lane", [0, 3])
def test_generator_matches_reference(prbs_log, lane):
    words = [int(value, 16) for index, value in re.findall(rf"^word{lane} (\d+) ([0-9a-f]{{4}})$", prbs_log, re.M)]
    assert len(words) == 64
    assert words == prbs7_words(64, offset=8 * lane)


def test_lane_offsets_differ(prbs_log):
    lane0 = re.findall(r"^word0 \d+ (\w+)$", prbs_log, re.M)
    lane3 = re.findall(r"^word3 \d+ (\w+)$", prbs_log, re.M)
    assert lane0 != lane3


def test_checker_counts_each_parity(prbs_log):
    # one error on bit 4 (even), three on bits 3, 9 and 13 (odd)
    found = figures(prbs_log)
    assert found["locked"] == 1
    assert found["errors_even"] == 1
    assert found["errors_odd"] == 3
    assert found["words_checked"] == 23


def test_checker_latency_and_shift(prbs_log):
    found = figures(prbs_log)
    assert found["measured"] == 1
    assert found["latency_bits"] == 37
    assert found["clean_plus"] == 5
    assert found["clean_minus"] == 5


def test_stuck_low_input_is_all_errors(prbs_log):
    # the first of four zero words seeds, the other three count every bit
    assert figures(prbs_log)["stuck_errors"] == 48


@pytest.fixture(scope="module")
def zq_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("zq"), "zq_cal_tb", ["zq_cal"])


@pytest.mark.parametrize("case, pu, pd", [("positive", 21, 43), ("negative", 21, 44)])
def test_zq_chopped_search(zq_log, case, pu, pd):
    # flips at 21.4 (pull-up) and 43.7 (pull-down); offsets of 3.3 and -2.6 codes
    found = figures(zq_log)
    assert (found[f"{case}_code_pu"], found[f"{case}_code_pd"]) == (pu, pd)
    assert found[f"{case}_fail"] == found[f"{case}_timeout"] == found[f"{case}_sat"] == 0
    # two phases, two searches, six steps of 11 wait cycles and a decision, and done
    # registered with the flags
    assert found[f"{case}_cycles"] == 2 * 2 * 6 * 12 + 1


def test_zq_open_reference_times_out(zq_log):
    found = figures(zq_log)
    assert found["open_sat"] == 1
    assert found["open_fail"] == 1
    assert found["open_timeout"] == 1
    assert 2000 <= found["open_cycles"] <= 2002
    assert found["open_code_pu"] == 63


def reference_trim(trip):
    """offset_cal's search on a noiseless comparator with trip(t) = trip + t."""
    ones = trip < 0
    sign = 0 if ones else 1
    magnitude = 0
    for bit in range(5, -1, -1):
        trial = magnitude | (1 << bit)
        value = -trial if sign else trial
        reads_ones = trip + value < 0
        if reads_ones == (sign == 0):
            magnitude = trial
    return sign, magnitude


def test_reference_trim_known_answers():
    assert reference_trim(-11.3) == (0, 11)
    assert reference_trim(9.6) == (1, 9)
    assert reference_trim(70.0) == (1, 63)


@pytest.fixture(scope="module")
def offset_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("offset"), "offset_cal_tb", ["offset_cal", "offset_search"])


def test_offset_search_finds_every_code(offset_log):
    rows = re.findall(r"^comparator (\d+) trip (-?[\d.]+) sign (\d) magnitude (\d+)$", offset_log, re.M)
    assert len(rows) == 33
    for index, trip, sign, magnitude in rows:
        assert (int(sign), int(magnitude)) == reference_trim(float(trip)), f"comparator {index}"


def test_offset_known_codes(offset_log):
    rows = {int(i): (int(s), int(m)) for i, _, s, m in
            re.findall(r"^comparator (\d+) trip (-?[\d.]+) sign (\d) magnitude (\d+)$", offset_log, re.M)}
    assert rows[0] == (0, 11)
    assert rows[1] == (1, 9)
    assert rows[4] == (1, 25)
    assert rows[5] == (0, 40)


def test_offset_step_count(offset_log):
    # seven steps of 11 cycles: 3 of settling, 4 words and the cycle that sees them
    # counted, a decision, and two for the registered ends of the settle and the count;
    # then done
    assert figures(offset_log)["offset_cycles"] == 7 * 11 + 1


@pytest.fixture(scope="module")
def fifo_log(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("fifo"), "strobe_fifo_tb", ["sync_2ff", "strobe_fifo"])


def test_fifo_crossing_keeps_order(fifo_log):
    found = figures(fifo_log)
    assert found["words"] >= 390
    assert found["order_errors"] == 0
    assert found["gaps"] == 0


def test_fifo_restart(fifo_log):
    found = figures(fifo_log)
    assert found["restart_words"] >= 190
    assert found["restart_order_errors"] == 0
    assert found["restart_gaps"] == 0


def test_fifo_park_skips_without_restart(fifo_log):
    # every read skipped while ck8 was parked, then the words go on in order with no
    # refill, so the latency holds
    found = figures(fifo_log)
    assert found["park_skipped"] == 12
    assert found["park_gaps"] == 0
    assert found["park_order_errors"] == 0
    assert found["park_words"] >= 95
