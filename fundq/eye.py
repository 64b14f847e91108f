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


def _checked(trace):
    """Time, voltage, bits and window of one run, each checked."""
    t = np.asarray(trace.t, dtype=float)
    v = np.asarray(trace.v, dtype=float)
    bits = np.asarray(trace.bits)
    if t.ndim != 1 or t.shape != v.shape:
        raise EyeError(f"time and voltage differ in shape ({t.shape} and {v.shape})")
    if len(t) < 2:
        raise EyeError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EyeError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise EyeError("time runs backwards")
    if not len(bits) or not np.all((bits == 0) | (bits == 1)):
        raise EyeError("bits must be 0 or 1")
    start, stop = trace.window
    if not stop > start:
        raise EyeError(f"empty window {start:.4g} to {stop:.4g} s")
    if start < t[0] or stop > t[-1]:
        raise EyeError(f"window {start:.4g} to {stop:.4g} s reaches outside the waveform "
                       f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return t, v, bits, (start, stop)


def _fold(trace, scanned, phases, ui, origin):
    """Samples of one run's whole UIs on the phase grid, and their bits at every scanned latency."""
    t, v, bits, (start, stop) = _checked(trace)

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


# receiver mask at a slicer's own sampling instants

MASK_STEP = 0.25e-12
GRID_TOLERANCE = 0.25


@dataclass
class SlicerTrace:
    """One run as a slicer sees it: the slicer input, the bits sent and the slicer's clock edges."""
    t: np.ndarray
    v: np.ndarray
    bits: np.ndarray
    window: tuple
    edges: np.ndarray


@dataclass
class Mask:
    height_mv: float
    width_ui: float
    centre_mv: float
    latency: int
    instants: int
    offsets: np.ndarray
    lowest_one: np.ndarray
    highest_zero: np.ndarray
    ui: float


def slicer_mask(traces, sample_delay, level, parity=None, latencies=range(0, 8), ui=UI, origin=0.0,
                step=MASK_STEP):
    """Eye of one slicer folded on its own sampling instants, and the widest box of `level` volts centred there.

    Each sampling instant is a clock edge of the slicer plus `sample_delay`
    seconds. The instants of all runs share one phase against the UI grid of
    the bits (origin + n * ui), so each one is given the UI it falls in, and
    for latency L it is labelled with the bit sent L UIs before that UI. With
    `parity`, only latencies at which every labelled bit index n has
    n % 2 == parity are tried. The latency is the one with the tallest eye at
    the instants.

    The height is the lowest 1 minus the highest 0 at the instants. The box
    is a rectangle of `level` volts, centred in time on the instants and placed
    where it fits in voltage, and its width is twice the largest half-width h
    for which the lowest 1 and the highest 0 over every offset within h still
    leave `level` between them, interpolated between steps of the offset grid.
    Where the height at the instants is under `level`, the width is zero.
    """
    latencies = sorted(set(int(latency) for latency in latencies))
    if not latencies:
        raise EyeError("no latency to try")
    if not ui > 0 or not step > 0:
        raise EyeError("UI and offset step must be positive")
    if not (np.isfinite(sample_delay) and np.isfinite(level) and level >= 0):
        raise EyeError(f"sampling delay {sample_delay!r} or mask height {level!r} is not a usable number")
    if parity not in (None, 0, 1):
        raise EyeError(f"parity {parity!r} must be 0 or 1")
    if not traces:
        raise EyeError("no run to fold")
    half = int(math.ceil(ui / 2 / step - 1e-9))
    offsets = np.arange(-half, half + 1) * step

    # sampling instants and their UIs
    instants = [_instants(trace, sample_delay, half * step) for trace in traces]
    every = np.concatenate(instants)
    if len(every) < MIN_UIS // 2:
        raise EyeError(f"{len(every)} sampling instants inside the windows, at least {MIN_UIS // 2} are needed")
    angle = 2 * np.pi * (every - origin) / ui
    phase = float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * ui)
    indices = []
    for these in instants:
        position = (these - origin - phase) / ui
        index = np.round(position).astype(int)
        stray = np.abs(position - index)
        if np.any(stray > GRID_TOLERANCE):
            raise EyeError(f"a sampling instant lies {stray.max():.2f} UI off the others' phase")
        if len(set(index % 2)) > 1:
            raise EyeError("the clock edges fall in UIs of both parities, so an edge is missing or doubled")
        indices.append(index)

    # samples around every instant
    samples = np.concatenate([np.interp(these[:, None] + offsets[None, :], trace.t, trace.v)
                              for trace, these in zip(traces, instants)])
    centre = half

    # latency with the tallest eye at the instants
    best = None
    for latency in latencies:
        labels = []
        for trace, index in zip(traces, indices):
            bit = index - latency
            if bit.min() < 0 or bit.max() >= len(trace.bits):
                raise EyeError(f"too few bits: latency {latency} needs bits {bit.min()} to {bit.max()}, "
                               f"and {len(trace.bits)} were sent")
            if parity is not None and bit[0] % 2 != parity:
                labels = None
                break
            labels.append(np.asarray(trace.bits)[bit])
        if labels is None:
            continue
        labels = np.concatenate(labels)
        if labels.all() or not labels.any():
            raise EyeError(f"bits at latency {latency} are all {int(labels[0])}")
        lowest_one = samples[labels == 1].min(axis=0)
        highest_zero = samples[labels == 0].max(axis=0)
        height = lowest_one[centre] - highest_zero[centre]
        if best is None or height > best[0]:
            best = (height, latency, lowest_one, highest_zero)
    if best is None:
        raise EyeError(f"no latency among {latencies} labels bits of parity {parity}")
    height, latency, lowest_one, highest_zero = best

    # widest box centred on the instants
    span = np.arange(half + 1)
    floor_of_ones = np.minimum.accumulate(np.minimum(lowest_one[centre - span], lowest_one[centre + span]))
    roof_of_zeros = np.maximum.accumulate(np.maximum(highest_zero[centre - span], highest_zero[centre + span]))
    room = floor_of_ones - roof_of_zeros - level
    if room[0] < 0:
        width, middle = 0.0, (lowest_one[centre] + highest_zero[centre]) / 2
    else:
        closed = np.flatnonzero(room < 0)
        if not len(closed):
            k = half
            width = 2 * offsets[-1]
        else:
            k = int(closed[0]) - 1
            fraction = room[k] / (room[k] - room[k + 1])
            width = 2 * (k + fraction) * step
        middle = (floor_of_ones[k] + roof_of_zeros[k]) / 2
    return Mask(height_mv=float(height * 1e3), width_ui=float(min(width / ui, 1.0)), centre_mv=float(middle * 1e3),
                latency=int(latency), instants=int(len(every)), offsets=offsets, lowest_one=lowest_one,
                highest_zero=highest_zero, ui=float(ui))


def _instants(trace, sample_delay, reach):
    """Sampling instants of one run whose offsets up to `reach` either side lie inside its window."""
    t, v, bits, (start, stop) = _checked(trace)
    edges = np.asarray(trace.edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise EyeError("clock edges must be a list of finite times")
    instants = edges + sample_delay
    instants = instants[(instants - reach >= start) & (instants + reach <= stop)]
    if not len(instants):
        raise EyeError("no clock edge places a sampling instant inside the window")
    return instants


def worse_slicer(even, odd):
    """Width and height of the receiver mask, each the worse of the two slicers'."""
    for name, mask in (("even", even), ("odd", odd)):
        if not isinstance(mask, Mask):
            raise EyeError(f"the {name} slicer's mask {mask!r} is no measured mask")
        if not (np.isfinite(mask.width_ui) and np.isfinite(mask.height_mv)):
            raise EyeError(f"the {name} slicer's mask holds a figure that is not a number")
    return min(even.width_ui, odd.width_ui), min(even.height_mv, odd.height_mv)
