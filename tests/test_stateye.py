"""Statistical eye of the model on hand-made tables"""

import math
from pathlib import Path

import pytest

from fundq import characterise, stateye

CASES = Path(__file__).resolve().parent / "cases"
UI_PS = 83.333


@pytest.fixture(scope="module")
def simple():
    # box pulse of -0.2 V from 100 to 182 ps, near crosstalk +10 mV and far -4 mV on the same span
    return characterise.read(CASES / "model_params_simple.txt")


def jitter_reach(rj_ps, ber=stateye.BER):
    """Distance from a hard eye edge at which half the Gaussian tail equals ber."""
    x = 5.0
    while 0.5 * 0.5 * math.erfc(x / math.sqrt(2)) > ber:
        x += 0.001
    return x * rj_ps


@pytest.mark.parametrize("rj_ps", [0.8, 1.6])
def test_box_eye_loses_the_jitter_at_both_edges(simple, rj_ps):
    print(f"stateye: box pulse, {rj_ps} ps rms of jitter")
    width, _ = stateye.margin(simple, 0.6, 0, 1.0, rj_ps=rj_ps)
    # the box's edges are 2 ps ramps, at 99 and 183 ps to mid-level
    expected = (183 - 99) - 2 * jitter_reach(rj_ps)
    assert width * UI_PS == pytest.approx(expected, abs=1.5)


@pytest.mark.parametrize("threshold, neighbours, is_open", [
    (0.524, (True, True), True),
    (0.523, (True, True), False),
    (0.514, (False, False), True),
    (0.513, (False, False), False),
])
def test_noise_closes_the_eye_at_seven_sigma(simple, threshold, neighbours, is_open):
    # the low bit reads 0.5 V, and 10 mV more with its near neighbour low; 2 mV rms of noise
    print(f"stateye: threshold {threshold} V, neighbours {neighbours}")
    width, _ = stateye.margin(simple, threshold, 0, 1.0, neighbours=neighbours)
    assert (width > 0.5) == is_open


def test_high_and_low_bits_fail_on_their_own_sides(simple):
    print("stateye: thresholds below the low level and above the high level")
    assert stateye.error_rate(simple, 140.0, 0.45, 0, 1.0) == pytest.approx(0.5, abs=1e-9)
    assert stateye.error_rate(simple, 140.0, 0.75, 0, 1.0) == pytest.approx(0.5, abs=1e-9)
    assert stateye.error_rate(simple, 140.0, 0.6, 0, 1.0) < 1e-30


def test_post_cursor_tap_moves_the_low_level(simple):
    # one leg of six on the tap: a low bit after a low bit reads 0.2 V / 6 higher
    print("stateye: one leg on the post-cursor tap")
    n, c, constant = stateye.cursors(simple["pulse_v"], 2.0, UI_PS, 140.0, 1, 1.0)
    assert float(c[n == 0][0]) == pytest.approx(-0.2 * 5 / 6)
    assert constant == pytest.approx(-0.2 / 6)


def test_swing_scale_is_one_at_the_nominal_codes(simple):
    print("stateye: POD divider at code 20, the code of 240 ohm in the simple tables")
    assert stateye.swing_scale(simple, 20, 20) == pytest.approx(1.0)
    assert stateye.swing_scale(simple, 30, 20) > 1.0
    assert stateye.swing_scale(simple, 20, 30) < 1.0


def test_missing_table_fails(simple):
    print("stateye: parameters without the pulse table")
    broken = {key: value for key, value in simple.items() if key != "pulse_v"}
    with pytest.raises(stateye.StatEyeError):
        stateye.margin(broken, 0.6, 0, 1.0)


def test_flat_pulse_fails(simple):
    print("stateye: a pulse that never falls")
    flat = dict(simple, pulse_v=[0.0] * len(simple["pulse_v"]))
    with pytest.raises(stateye.StatEyeError):
        stateye.margin(flat, 0.6, 0, 1.0)


def dual_dirac_reach(rj_ps, ber=stateye.BER):
    """As jitter_reach, with the Gaussian at each of two Diracs of half weight."""
    x = 5.0
    while 0.5 * 0.5 * 0.5 * math.erfc(x / math.sqrt(2)) > ber:
        x += 0.001
    return x * rj_ps


@pytest.mark.parametrize("dj_ps", [4.0, 8.0])
def test_dual_dirac_jitter_closes_the_box_by_its_peak_to_peak(simple, dj_ps):
    # each Dirac moves an edge by dj / 2 inward, and its tail at half weight reaches a little less far
    print(f"stateye: box pulse, 0.8 ps rms and {dj_ps} ps peak to peak of deterministic jitter")
    width, _ = stateye.margin(simple, 0.6, 0, 1.0, dj_ps=dj_ps)
    without, _ = stateye.margin(simple, 0.6, 0, 1.0)
    expected = (183 - 99) - dj_ps - 2 * dual_dirac_reach(stateye.RJ_PS)
    assert width * UI_PS == pytest.approx(expected, abs=1.5)
    # against the same eye without it, to within the two reaches' difference and a phase step
    lost = dj_ps - 2 * (jitter_reach(stateye.RJ_PS) - dual_dirac_reach(stateye.RJ_PS))
    assert (without - width) * UI_PS == pytest.approx(lost, abs=0.5)


def test_deterministic_jitter_of_the_tables(simple):
    # no serializer jitter in the simple tables; odd edges 1 ps after even ones at code 10
    print("stateye: deterministic jitter from the tables")
    assert stateye.deterministic_jitter_ps(simple, 10) == pytest.approx(1.0)
    jittery = dict(simple, ser_jitter_pp_ps=[8.5], strobe_odd_ps=[v - 3.0 for v in simple["strobe_even_ps"]])
    assert stateye.deterministic_jitter_ps(jittery, 10) == pytest.approx(11.5)


@pytest.mark.parametrize("broken", [{"ser_jitter_pp_ps": None}, {"delay_code": 128}])
def test_deterministic_jitter_without_its_inputs_fails(simple, broken):
    print(f"stateye: deterministic jitter with {broken}")
    values = {key: value for key, value in simple.items() if key not in broken}
    with pytest.raises(stateye.StatEyeError):
        stateye.deterministic_jitter_ps(values, broken.get("delay_code", 10))


def test_negative_deterministic_jitter_fails(simple):
    with pytest.raises(stateye.StatEyeError):
        stateye.margin(simple, 0.6, 0, 1.0, dj_ps=-1.0)
