import numpy as np
import pytest

from fundq import delay, stimulus
from fundq.delay import DelayError, LostPulse, Schedule, Window

PS = 1e-12
VDD = 0.7
STEP = 0.5 * PS
CYCLES = 2
RAMP = 10 * PS


def ramp_wave(t, edges, start_high=False):
    """Full-swing waveform with linear edges of RAMP centred on each (time, rising) edge."""
    level = VDD if start_high else 0.0
    times, values = [t[0]], [level]
    for centre, rising in sorted(edges):
        target = VDD if rising else 0.0
        times += [centre - RAMP / 2, centre + RAMP / 2]
        values += [level, target]
        level = target
    return np.interp(t, times, values)


def synthetic(delays, codes=None, drop=None, extra=None, bound=None):
    """in, out and outb for a burst schedule with known delays per code and edge.

    delays(code) gives (out rising, out falling, outb rising, outb falling) in s.
    drop=(code, cycle) removes that output pulse; extra=code adds a spurious one.
    The windows are sized from bound(code), or from the true delays without it.
    """
    codes = list(range(delay.CODES)) if codes is None else codes
    plan = delay.schedule(codes, bound or (lambda code: max(delays(code))), CYCLES)
    t = np.arange(0.0, plan.stop + 50 * PS, STEP)
    edges_in, edges_out, edges_outb = [], [], []
    for window in plan.windows:
        rise_out, fall_out, rise_outb, fall_outb = delays(window.code)
        for cycle in range(CYCLES):
            rise = window.burst + cycle * delay.PERIOD
            fall = rise + delay.PERIOD / 2
            edges_in += [(rise, True), (fall, False)]
            if drop == (window.code, cycle):
                continue
            edges_out += [(rise + rise_out, True), (fall + fall_out, False)]
            edges_outb += [(fall + rise_outb, True), (rise + fall_outb, False)]
        if extra == window.code:
            spike = window.end - 25 * PS
            edges_out += [(spike, True), (spike + 12 * PS, False)]
    v_in = ramp_wave(t, edges_in)
    v_out = ramp_wave(t, edges_out)
    v_outb = ramp_wave(t, edges_outb, start_high=True)
    return t, v_in, v_out, v_outb, plan


def linear(code0=200 * PS, step=2 * PS, duty=0.0, skew=0.0):
    def delays(code):
        rise = code0 + step * code
        return rise, rise + duty, rise + duty + skew, rise + skew
    return delays


# known delays and figures

def test_linear_line():
    print("linear line, 2 ps a code")
    t, v_in, v_out, v_outb, plan = synthetic(linear())
    table = delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert sorted(table) == list(range(128))
    assert table[0]["out_rise"] == pytest.approx(200 * PS, abs=0.05 * PS)
    assert table[127]["outb_rise"] == pytest.approx(454 * PS, abs=0.05 * PS)
    found = delay.figures(table)
    assert found["delay_step_max_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["delay_step_min_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["delay_range_ps"] == pytest.approx(254.0, abs=0.1)
    assert found["dcd_max_ps"] == pytest.approx(0.0, abs=0.05)


def test_step_doubled():
    print("4 ps a code reads as 4 ps, not 2")
    t, v_in, v_out, v_outb, plan = synthetic(linear(step=4 * PS), codes=[0, 1, 2, 3])
    table = delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert table[3]["out_rise"] - table[0]["out_rise"] == pytest.approx(12 * PS, abs=0.05 * PS)


def test_duty_error_and_skew():
    print("falling edge 2.5 ps late, outb 1.5 ps after it")
    t, v_in, v_out, v_outb, plan = synthetic(linear(duty=2.5 * PS, skew=1.5 * PS), codes=[0, 64, 127])
    table = delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert table[64]["out_fall"] - table[64]["out_rise"] == pytest.approx(2.5 * PS, abs=0.05 * PS)
    found = delay.figures(table)
    assert found["dcd_max_ps"] == pytest.approx(4.0, abs=0.05)
    assert "delay_step_max_ps" not in found


def test_swapped_edge_sign():
    print("falling edge early gives the same error as late")
    early = synthetic(linear(duty=-3 * PS), codes=[0, 1])
    late = synthetic(linear(duty=3 * PS), codes=[0, 1])
    for case in (early, late):
        table = delay.measure(*case[:4], case[4], VDD, CYCLES)
        assert delay.figures(table)["dcd_max_ps"] == pytest.approx(3.0, abs=0.05)
    table = delay.measure(*early[:4], early[4], VDD, CYCLES)
    assert table[1]["out_fall"] < table[1]["out_rise"]


def test_edges_judged_apart():
    print("a step that only the falling edge takes")
    def delays(code):
        rise = 200 * PS + 2 * PS * code
        fall = rise + (6 * PS if code >= 50 else 0.0)
        return rise, fall, fall, rise
    t, v_in, v_out, v_outb, plan = synthetic(delays)
    found = delay.figures(delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES))
    assert found["delay_step_max_ps"] == pytest.approx(8.0, abs=0.05)
    assert found["delay_step_min_ps"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("where", [30, 100])
def test_backward_step(where):
    print(f"the line goes back 1 ps at code {where}")
    def delays(code):
        rise = 200 * PS + 2 * PS * code - (3 * PS if code >= where else 0.0)
        return rise, rise, rise, rise
    t, v_in, v_out, v_outb, plan = synthetic(delays)
    found = delay.figures(delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES))
    assert found["delay_step_min_ps"] == pytest.approx(-1.0, abs=0.05)
    assert found["delay_step_max_ps"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("first,second", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_duty_in_both_orders(first, second):
    print(f"duty errors {first} and {second} ps, worst taken")
    def delays(code):
        duty = (first if code == 0 else second) * PS
        return 200 * PS, 200 * PS + duty, 200 * PS + duty, 200 * PS
    t, v_in, v_out, v_outb, plan = synthetic(delays, codes=[0, 1])
    found = delay.figures(delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES))
    assert found["dcd_max_ps"] == pytest.approx(3.0, abs=0.05)


# lost pulses and bad inputs

def test_lost_pulse():
    print("second pulse of code 40 swallowed")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[39, 40, 41], drop=(40, 1))
    with pytest.raises(LostPulse) as caught:
        delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert caught.value.codes == [40]


def test_added_pulse():
    print("a spurious pulse after the burst of code 5")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[4, 5, 6], extra=5)
    with pytest.raises(LostPulse) as caught:
        delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert caught.value.codes == [5]


def test_edge_after_code_change():
    print("last edge of code 21 leaves the line after the next code is applied")
    def delays(code):
        late = 50 * PS if code == 21 else 0.0
        rise = 200 * PS + 2 * PS * code + late
        return rise, rise, rise, rise
    bound = lambda code: 200 * PS + 2 * PS * code
    t, v_in, v_out, v_outb, plan = synthetic(delays, codes=[20, 21, 22], bound=bound)
    with pytest.raises(LostPulse) as caught:
        delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert caught.value.codes[0] == 21
    print("the same line 10 ps late still fits its windows")
    delays_ok = lambda code: tuple(d - 40 * PS for d in delays(code)) if code == 21 else delays(code)
    t, v_in, v_out, v_outb, plan = synthetic(delays_ok, codes=[20, 21, 22], bound=bound)
    table = delay.measure(t, v_in, v_out, v_outb, plan, VDD, CYCLES)
    assert table[21]["out_rise"] == pytest.approx(252 * PS, abs=0.05 * PS)


def test_dead_output():
    print("out stuck low")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[0, 1])
    with pytest.raises(LostPulse):
        delay.measure(t, v_in, np.zeros_like(v_out), v_outb, plan, VDD, CYCLES)


def test_truncated_waveform():
    print("waveform ends before the last window")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[0, 1])
    keep = t < plan.windows[1].burst
    with pytest.raises(DelayError):
        delay.measure(t[keep], v_in[keep], v_out[keep], v_outb[keep], plan, VDD, CYCLES)


def test_unequal_lengths():
    print("waveforms of unequal length")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[0])
    with pytest.raises(DelayError):
        delay.measure(t, v_in, v_out[:-3], v_outb, plan, VDD, CYCLES)


def test_missing_input_burst():
    print("no strobe sent")
    t, v_in, v_out, v_outb, plan = synthetic(linear(), codes=[0, 1])
    with pytest.raises(DelayError):
        delay.measure(t, np.zeros_like(v_in), v_out, v_outb, plan, VDD, CYCLES)


def test_no_codes():
    print("empty table")
    with pytest.raises(DelayError):
        delay.figures({})


def test_stimulus_matches_schedule():
    print("stimulus: bursts and code bits at the planned times")
    plan = delay.schedule([0, 1, 2], lambda code: 300 * PS, CYCLES)
    text = delay.stimulus(plan, VDD, CYCLES)
    t, v = stimulus.points_of(text, "Bsrc")
    rising = (v[:-1] == 0.0) & (v[1:] == VDD)
    falling = (v[:-1] == VDD) & (v[1:] == 0.0)
    bursts = [window.burst + cycle * delay.PERIOD for window in plan.windows for cycle in range(CYCLES)]
    assert np.allclose(t[:-1][rising], bursts, rtol=0, atol=1e-15)
    assert np.allclose(t[1:][rising] - t[:-1][rising], delay.EDGE, rtol=0, atol=1e-15)
    assert np.allclose(t[:-1][falling] - t[:-1][rising], delay.PERIOD / 2, rtol=0, atol=1e-15)

    # code bit 0 goes high in the window of code 1
    assert plan.windows[0].warmup and plan.windows[1].code == 0
    t, v = stimulus.points_of(text, "Bc0")
    start = plan.windows[2].start
    k = int(np.argmin(abs(t - start)))
    assert t[k] == pytest.approx(start, abs=1e-15) and v[k] == 0.0
    assert t[k + 1] == pytest.approx(start + delay.EDGE, abs=1e-15) and v[k + 1] == VDD
    assert ".tran" in text and text.rstrip().endswith("uic")


def test_stimulus_sets_no_breakpoints():
    print("stimulus: B-sources only, flat past the end of the run")
    plan = delay.schedule([0, 1, 63, 64, 127], lambda code: 300 * PS, CYCLES)
    text = delay.stimulus(plan, VDD, CYCLES)
    assert stimulus.corner_sources(text) == []
    names = [line.split()[0] for line in text.splitlines() if line[:1].isalpha()]
    assert names == ["Bsrc"] + [f"Bc{bit}" for bit in range(7)]
    for name in names:
        t, v = stimulus.points_of(text, name)
        assert t[-1] > plan.stop + 100e-9 and v[-1] == v[-2], name


def test_step_limit():
    print("time step limit follows the code-0 delay")
    assert delay.step_limit(300 * PS) == pytest.approx(3 * PS)
    assert delay.step_limit(170 * PS) == pytest.approx(1.7 * PS)
    assert delay.step_limit(50 * PS) == pytest.approx(delay.MIN_STEP)
    assert delay.step_limit(900 * PS) == pytest.approx(delay.MAX_STEP)
