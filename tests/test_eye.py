from dataclasses import replace

import numpy as np
import pytest

from fundq.eye import EyeError, measure_eye, width_at
from fundq.prbs import prbs7_bits

UI = 1 / 12e9
PS = 1e-12
BITS = np.array(prbs7_bits(254))
STEP = 0.25 * PS
WINDOW = (20 * UI, 230 * UI)


def nrz(levels, delay, rise=20 * PS, shifts=None):
    """Levels joined by raised-cosine edges of full length `rise`, the edge
    between bit n - 1 and bit n centred on delay + n * UI + shifts[n]."""
    levels = np.asarray(levels, dtype=float)
    shifts = np.zeros(len(levels)) if shifts is None else np.asarray(shifts)
    t = np.arange(0, (len(levels) + 1) * UI + delay, STEP)
    v = np.full_like(t, levels[0])
    for n in np.flatnonzero(np.diff(levels)) + 1:
        centre = delay + n * UI + shifts[n]
        start = np.searchsorted(t, centre - rise / 2)
        stop = np.searchsorted(t, centre + rise / 2)
        x = (t[start:stop] - centre) / rise
        v[start:stop] += (levels[n] - levels[n - 1]) * (0.5 + 0.5 * np.sin(np.pi * x))
        v[stop:] += levels[n] - levels[n - 1]
    return t, v


def symbols(amplitude=0.1):
    return np.where(BITS == 1, amplitude, -amplitude)


def measure(t, v, latencies=range(0, 10), **options):
    return measure_eye(t, v, BITS, WINDOW, latencies, ui=UI, **options)


# clean and jittered NRZ

def test_clean_nrz():
    delay = 3 * UI + 30 * PS
    eye = measure(*nrz(symbols(0.1), delay))
    assert eye.height_mv == pytest.approx(200, abs=0.1)
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert eye.latency == 3
    # the middle of the flat top, half a UI after the edge
    assert eye.phase_ps == pytest.approx(30 + UI / PS / 2, abs=0.6)
    assert eye.delay_ps == pytest.approx(3 * UI / PS + 30 + UI / PS / 2, abs=0.6)
    assert np.all(np.diff(eye.profile_delay) <= 0.5 * PS + 1e-18)


def test_offset_leaves_height():
    delay = 2 * UI + 10 * PS
    t, v = nrz(symbols(0.1), delay)
    assert measure(t, v + 0.05).height_mv == pytest.approx(200, abs=0.1)


def test_jitter_narrows_width():
    # edges alternately 5 ps late and 5 ps early, both polarities on both sides
    shifts = np.where(np.arange(len(BITS)) % 2 == 0, 5 * PS, -5 * PS)
    eye = measure(*nrz(symbols(0.1), 4 * UI + 12 * PS, shifts=shifts))
    assert eye.width_ui == pytest.approx(1 - 10 * PS / UI, abs=0.01)
    assert eye.height_mv == pytest.approx(200, abs=0.1)
    assert eye.latency == 4


@pytest.mark.parametrize("late, early", [(3 * PS, -9 * PS), (-9 * PS, 3 * PS)])
def test_unequal_jitter_both_orders(late, early):
    # edges 3 ps late and 9 ps early, either parity first
    shifts = np.where(np.arange(len(BITS)) % 2 == 0, late, early)
    delay = 4 * UI + 12 * PS
    eye = measure(*nrz(symbols(0.1), delay, shifts=shifts))
    assert eye.width_ui == pytest.approx(1 - 12 * PS / UI, abs=0.01)
    assert eye.phase_ps == pytest.approx(12 + UI / PS / 2 - 3, abs=0.6)


def test_eye_across_ui_boundary():
    # the eye centre falls on a UI boundary, so its two halves sit at two latencies
    shifts = np.where(np.arange(len(BITS)) % 2 == 0, 5 * PS, -5 * PS)
    delay = 3 * UI + UI / 2
    eye = measure(*nrz(symbols(0.1), delay, shifts=shifts))
    assert eye.width_ui == pytest.approx(1 - 10 * PS / UI, abs=0.01)
    assert eye.height_mv == pytest.approx(200, abs=0.1)
    assert eye.delay_ps == pytest.approx(4 * UI / PS, abs=0.6)


# heights

@pytest.mark.parametrize("post", [0.04, -0.04])
def test_post_cursor_isi(post):
    previous = np.concatenate(([BITS[0]], BITS[:-1]))
    levels = 0.15 * (2 * BITS - 1) + post * (2 * previous - 1)
    eye = measure(*nrz(levels, 2 * UI + 40 * PS))
    assert eye.height_mv == pytest.approx(220, abs=0.1)
    assert eye.latency == 2


@pytest.mark.parametrize("weak_one_first", [True, False])
def test_weakest_one_and_strongest_zero(weak_one_first):
    # an isolated 1 and an isolated 0, so their edges never pass beyond them
    levels = symbols(0.1)
    inner = np.arange(30, 220)
    ones = inner[(BITS[inner] == 1) & (BITS[inner - 1] == 0) & (BITS[inner + 1] == 0)]
    zeros = inner[(BITS[inner] == 0) & (BITS[inner - 1] == 1) & (BITS[inner + 1] == 1)]
    if weak_one_first:
        levels[ones[0]], levels[zeros[-1]] = 0.04, -0.07
    else:
        levels[ones[-1]], levels[zeros[0]] = 0.04, -0.07
    eye = measure(*nrz(levels, 1 * UI + 20 * PS))
    assert eye.height_mv == pytest.approx(110, abs=0.1)


@pytest.mark.parametrize("latencies", [range(3, 9), range(0, 4), range(0, 12)])
def test_best_latency_anywhere_in_range(latencies):
    eye = measure(*nrz(symbols(0.1), 3 * UI + 20 * PS), latencies)
    assert eye.latency == 3
    assert eye.height_mv == pytest.approx(200, abs=0.1)


def test_origin_moves_latency():
    t, v = nrz(symbols(0.1), 5 * UI + 20 * PS)
    eye = measure_eye(t, v, BITS, WINDOW, range(0, 8), ui=UI, origin=2 * UI)
    assert eye.latency == 3
    assert eye.height_mv == pytest.approx(200, abs=0.1)


# closed eyes

def test_inverted_waveform_is_closed():
    t, v = nrz(symbols(0.1), 3 * UI + 30 * PS)
    eye = measure(t, -v)
    assert eye.height_mv <= 0
    assert eye.width_ui == 0


def test_isi_at_every_latency_is_closed():
    # no bit outweighs the other two
    previous = np.concatenate(([BITS[0]], BITS[:-1]))
    before = np.concatenate(([BITS[0]], previous[:-1]))
    levels = 0.05 * (2 * BITS - 1) + 0.06 * (2 * previous - 1) + 0.06 * (2 * before - 1)
    eye = measure(*nrz(levels, 2 * UI))
    assert eye.height_mv <= 0
    assert eye.width_ui == 0


# bad input

def test_bad_input():
    t, v = nrz(symbols(0.1), 3 * UI)
    with pytest.raises(EyeError):
        measure_eye(t, v, BITS[:100], WINDOW, range(0, 10), ui=UI)
    with pytest.raises(EyeError):
        measure_eye(t, v, BITS, (100 * UI, 100 * UI), range(0, 10), ui=UI)
    with pytest.raises(EyeError):
        measure_eye(t, v, BITS, (100 * UI, 110 * UI), range(0, 10), ui=UI)
    with pytest.raises(EyeError):
        measure_eye(t, v, BITS, (20 * UI, 300 * UI), range(0, 10), ui=UI)
    with pytest.raises(EyeError):
        measure_eye(t, v[:-1], BITS, WINDOW, range(0, 10), ui=UI)
    with pytest.raises(EyeError):
        measure_eye(t, v, BITS, WINDOW, [], ui=UI)
    nan = v.copy()
    nan[len(v) // 2] = np.nan
    with pytest.raises(EyeError):
        measure_eye(t, nan, BITS, WINDOW, range(0, 10), ui=UI)
    with pytest.raises(ValueError):
        measure_eye(t, v, np.full(len(BITS), 2), WINDOW, range(0, 10), ui=UI)


# width under a mask height

def mask_width(amplitude, level, rise, jitter=0.0):
    """Width of a raised-cosine NRZ eye above `level`: the height at a time x after
    an edge centre is 2 * amplitude * sin(pi * x / rise) until the edge ends."""
    return (UI - jitter - 2 * rise / np.pi * np.arcsin(level / (2 * amplitude))) / UI


def test_width_at_100mv_known_eye():
    t, v = nrz(symbols(0.1), 3 * UI + 30 * PS, rise=40 * PS)
    eye = measure(t, v)
    print(f"zero-height width {eye.width_ui:.4f} UI, 100 mV width {width_at(eye, 0.1):.4f} UI")
    assert eye.width_ui == pytest.approx(1.0, abs=0.01)
    assert width_at(eye, 0.1) == pytest.approx(mask_width(0.1, 0.1, 40 * PS), abs=0.005)
    assert width_at(eye, 0.0) == pytest.approx(eye.width_ui, abs=1e-9)


def test_width_at_catches_a_factor_of_two():
    t, v = nrz(symbols(0.1), 3 * UI + 30 * PS, rise=40 * PS)
    eye = measure(t, v)
    twice = measure(t, 2 * v)
    assert width_at(eye, 0.05) == pytest.approx(mask_width(0.1, 0.05, 40 * PS), abs=0.005)
    assert width_at(twice, 0.1) == pytest.approx(mask_width(0.2, 0.1, 40 * PS), abs=0.005)
    assert abs(width_at(eye, 0.1) - width_at(twice, 0.1)) > 0.05


@pytest.mark.parametrize("late, early", [(3 * PS, -9 * PS), (-9 * PS, 3 * PS)])
def test_width_at_unequal_jitter_both_orders(late, early):
    # the latest opening edge and the earliest closing edge bound the mask
    shifts = np.where(np.arange(len(BITS)) % 2 == 0, late, early)
    eye = measure(*nrz(symbols(0.1), 4 * UI + 12 * PS, rise=40 * PS, shifts=shifts))
    assert width_at(eye, 0.1) == pytest.approx(mask_width(0.1, 0.1, 40 * PS, 12 * PS), abs=0.005)


def test_width_at_eye_lower_than_mask():
    t, v = nrz(symbols(0.04), 3 * UI + 30 * PS)
    eye = measure(t, v)
    assert eye.height_mv == pytest.approx(80, abs=0.1)
    assert eye.width_ui > 0.9
    assert width_at(eye, 0.1) == 0.0


def test_width_at_bad_input():
    eye = measure(*nrz(symbols(0.1), 3 * UI))
    for level in (-0.1, np.nan):
        with pytest.raises(EyeError):
            width_at(eye, level)
    with pytest.raises(EyeError):
        width_at(None, 0.1)
    garbled = replace(eye, profile_height=eye.profile_height[:-5])
    with pytest.raises(EyeError):
        width_at(garbled, 0.1)
    holed = replace(eye, profile_height=np.where(np.arange(len(eye.profile_height)) == 3, np.nan,
                                                 eye.profile_height))
    with pytest.raises(EyeError):
        width_at(holed, 0.1)
