"""Eye at the slicer input"""

import math
from dataclasses import dataclass

import numpy as np

UI = 1 / 12e9
PHASE_STEP = 0.5e-12
MIN_UIS = 16


class EyeError(ValueError):
    pass


@dataclass
class Eye:
    height_mv: float
    width_ui: float
    phase_ps: float
    latency: int
    delay_ps: float
    profile_delay: np.ndarray
    profile_height: np.ndarray
    index: int
    ui: float


@dataclass
class Trace:
    """One simulated run: time, differential voltage, the bits sent and the window to fold."""
    t: np.ndarray
    v: np.ndarray
    bits: np.ndarray
    window: tuple


def measure_eye(t, v, bits, window, latencies, ui=UI, origin=0.0, step=PHASE_STEP):
    """Eye of a differential waveform (v(inp) - v(vref)) against the bits sent.

    Bit n of `bits` is launched in the UI starting at origin + n * ui. The UIs
    of the waveform that lie wholly inside `window` are labelled, for latency L,
    with the bit sent L UIs earlier, for every L from the lowest to the highest
    of `latencies`. At each phase of a grid no coarser than `step`, the height
    is the lowest 1 minus the highest 0. The eye is taken at the latency and
    phase with the largest height, and its width is the run of delay
    L * ui + phase around that point where the height stays above zero. The run
    is followed into the neighbouring latencies, so an eye that straddles the
    UI boundary is measured whole.
    """
    return measure_eyes([Trace(t, v, bits, window)], latencies, ui, origin, step)


def measure_eyes(traces, latencies, ui=UI, origin=0.0, step=PHASE_STEP):
    """One eye folded from several runs that share their timing, as measure_eye does for one.

    Every run has its own bits and window, and bit n of each is launched at
    origin + n * ui of that run. The lowest 1 and highest 0 at each phase are
    taken over the UIs of all the runs together, so the eye is that of the
    union of their windows.
    """
    latencies = sorted(set(int(latency) for latency in latencies))
    if not latencies:
        raise EyeError("no latency to try")
    if not ui > 0 or not step > 0:
        raise EyeError("UI and phase step must be positive")
    if not traces:
        raise EyeError("no run to fold")
    scanned = list(range(latencies[0] - 1, latencies[-1] + 2))
    phases = np.arange(math.ceil(ui / step - 1e-9)) * (ui / math.ceil(ui / step - 1e-9))

    # waveform on a phase grid in every UI, and its labels at each latency
    all_samples, all_labels = [], []
    for trace in traces:
        samples, labels = _fold(trace, scanned, phases, ui, origin)
        all_samples.append(samples)
        all_labels.append(labels)
    samples = np.concatenate(all_samples)
    labels = np.concatenate(all_labels, axis=1)

    # height against phase for each latency
    heights = np.empty((len(scanned), len(phases)))
    for row, latency in enumerate(scanned):
        these = labels[row]
        if these.all() or not these.any():
            raise EyeError(f"bits at latency {latency} are all {int(these[0])}")
        heights[row] = samples[these == 1].min(axis=0) - samples[these == 0].max(axis=0)
    delay = (np.array(scanned)[:, None] * ui + phases[None, :]).ravel()
    height = heights.ravel()

    # best point among the latencies asked for, middle of a flat top
    inner = np.zeros(len(height), dtype=bool)
    inner[len(phases):-len(phases)] = True
    best_value = height[inner].max()
    top = np.flatnonzero(inner & (height >= best_value - 1e-6))
    breaks = np.flatnonzero(np.diff(top) != 1)
    run_end = top[breaks[0]] if len(breaks) else top[-1]
    best = (top[0] + run_end) // 2
    latency = scanned[best // len(phases)]
    phase = phases[best % len(phases)]

    width = _width(delay, height, best, 0.0) / ui if best_value > 0 else 0.0
    return Eye(height_mv=float(best_value * 1e3), width_ui=float(min(width, 1.0)),
               phase_ps=float(phase * 1e12), latency=int(latency), delay_ps=float(delay[best] * 1e12),
               profile_delay=delay, profile_height=height, index=int(best), ui=float(ui))


def _fold(trace, scanned, phases, ui, origin):
    """Samples of one run's whole UIs on the phase grid, and their bits at every scanned latency."""
    t = np.asarray(trace.t, dtype=float)
    v = np.asarray(trace.v, dtype=float)
    bits = np.asarray(trace.bits)

    # inputs
    if t.ndim != 1 or t.shape != v.shape:
        raise EyeError(f"time and voltage differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise EyeError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EyeError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise EyeError("time runs backwards")
    if not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be 0 or 1")
    start, stop = trace.window
    if not stop > start:
        raise EyeError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < t[0] or stop > t[-1]:
        raise EyeError(f"window {start:.4g} to {stop:.4g} s reaches outside the waveform "
                       f"({t[0]:.4g} to {t[-1]:.4g} s)")

    # UIs inside the window
    first = math.ceil((start - origin) / ui - 1e-9)
    last = math.floor((stop - origin) / ui + 1e-9) - 1
    count = last - first + 1
    if count < MIN_UIS:
        raise EyeError(f"window holds {max(count, 0)} whole UIs, at least {MIN_UIS} are needed")
    if first - scanned[-1] < 0 or last - scanned[0] >= len(bits):
        raise EyeError(f"too few bits: UIs {first} to {last} at latencies {scanned[0]} to "
                       f"{scanned[-1]} need bits {first - scanned[-1]} to {last - scanned[0]}, "
                       f"and {len(bits)} were sent")
    index = np.arange(first, last + 1)
    samples = np.interp(origin + index[:, None] * ui + phases[None, :], t, v)
    labels = np.array([bits[index - latency] for latency in scanned])
    return samples, labels


def width_at(measured, level):
    """Width in UI of the run around the eye's best point where its height exceeds `level` volts.

    This is the width of a receiver mask of that height centred where the eye is
    tallest. An eye no taller than `level` has zero width.
    """
    if not isinstance(measured, Eye):
        raise EyeError(f"{measured!r} is no measured eye")
    if not (np.isfinite(level) and level >= 0):
        raise EyeError(f"mask height {level!r} must be zero or more volts")
    delay = np.asarray(measured.profile_delay, dtype=float)
    height = np.asarray(measured.profile_height, dtype=float)
    if delay.shape != height.shape or not 0 <= measured.index < len(height):
        raise EyeError("the eye's profile is garbled")
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(height))):
        raise EyeError("the eye's profile holds NaN or infinite values")
    if height[measured.index] <= level:
        return 0.0
    return float(min(_width(delay, height, measured.index, level) / measured.ui, 1.0))


def _width(delay, height, best, level):
    """Length of the run around `best` where height exceeds level, edges by linear interpolation."""
    height = height - level
    open_ = height > 0
    low = best
    while low > 0 and open_[low - 1]:
        low -= 1
    high = best
    while high < len(height) - 1 and open_[high + 1]:
        high += 1
    left = delay[low]
    if low > 0:
        left = delay[low - 1] + (delay[low] - delay[low - 1]) * (
            -height[low - 1] / (height[low] - height[low - 1]))
    right = delay[high]
    if high < len(height) - 1:
        right = delay[high] + (delay[high + 1] - delay[high]) * (
            height[high] / (height[high] - height[high + 1]))
    return right - left
