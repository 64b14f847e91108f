"""Lane bench helpers"""

import numpy as np
import pytest

from fundq import bench, bitorder, lane
from fundq.spice import SimulationError

UI = lane.UI


def linear_table(base_ps, step_ps, stride):
    codes = sorted(set(list(range(0, 128, stride)) + [127]))
    return {code: base_ps + step_ps * code for code in codes}


def test_delay_code_for_linear_table():
    table = linear_table(160.0, 2.0, 16)
    assert bench.delay_code_for(20e-12, table) == 10
    assert bench.delay_code_for(0.0, table) == 0
    assert bench.delay_code_for(1e-9, table) == 127


def test_delay_code_for_interpolates_between_swept_codes():
    table = linear_table(160.0, 1.0, 16)
    assert bench.delay_code_for(37e-12, table) == 37
    assert bench.delay_code_for(37e-12, linear_table(160.0, 2.0, 16)) != 37


def test_circular_phase_known_offset():
    times = 1e-9 + np.arange(40) * UI + 10e-12
    assert bench.circular_phase(times, 1e-9, UI) == pytest.approx(10e-12, abs=1e-15)
    assert bench.circular_phase(times, 1e-9, UI) > 0
    early = 1e-9 + np.arange(40) * UI - 10e-12
    assert bench.circular_phase(early, 1e-9, UI) == pytest.approx(-10e-12, abs=1e-15)


def test_circular_phase_across_the_grid_line():
    jitter = np.array([-3e-12, 3e-12] * 20)
    times = 5e-9 + np.arange(40) * UI + jitter
    assert abs(bench.circular_phase(times, 5e-9, UI)) < 1e-15
    reversed_times = 5e-9 + np.arange(40) * UI - jitter
    assert abs(bench.circular_phase(reversed_times, 5e-9, UI)) < 1e-15


def test_circular_phase_needs_events():
    with pytest.raises(SimulationError):
        bench.circular_phase([], 0.0, UI)


def test_strobe_shift_wraps_into_one_ui():
    class Measured:
        delay_ps = 300.0

    timing = lane.Timing()
    centre = bench.origin(timing) + 300e-12
    t = np.linspace(0, 6e-9, 60001)
    for lag in (10e-12, 70e-12):
        # clock rising lag before each eye centre
        rises = centre - lag + np.arange(-20, 20) * 2 * UI
        wave = np.zeros_like(t)
        for rise in rises:
            wave = np.where((t >= rise) & (t < rise + UI), 0.7, wave)
        shift = bench.strobe_shift({"time": t, "v(clk_e)": wave}, Measured, timing, 0.7, (1e-9, 5e-9))
        assert shift == pytest.approx(lag, abs=0.2e-12)


def test_pwl_edges_and_inversion():
    line = lane.pwl("Vx", "x", [0, 1, 1, 0], 100e-12, UI, 0.7, invert=False)
    points = line.split("PWL(")[1].rstrip(")").split()
    times = [float(value.rstrip("p")) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    assert levels[0] == 0.0
    assert times[1] == pytest.approx(100 + UI * 1e12 - 10, abs=1e-3)
    assert levels[1:3] == [0.0, 0.7]
    inverted = lane.pwl("Vx", "x", [0, 1, 1, 0], 100e-12, UI, 0.7)
    assert inverted.split("PWL(")[1].split()[1] == "0.7"


def test_strobe_byte_is_alternating():
    strobe = [1 - (k % 2) for k in range(32)]
    assert bitorder.bytes_for_stream(strobe) == [0x55] * 4
    assert bitorder.stream_for_bytes([0x55]) == strobe[:8]


def test_codes_deck_pull_up_is_active_low():
    deck = lane.codes_deck(lane.Codes(pd=1, pu=1, vref=32, tap=2), 0.7)
    assert "Vc_cpd0 cpd0 0 0.7" in deck
    assert "Vc_cpu0 cpu0 0 0" in deck
    assert "Vc_cpu1 cpu1 0 0.7" in deck
    assert "Vc_post1 post1 0 0.7" in deck
    assert "Vc_post2 post2 0 0" in deck
