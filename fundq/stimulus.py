"""Piecewise-linear stimulus without breakpoints"""

import re

import numpy as np

# A PWL or PULSE source makes ngspice cut its step at every corner, about 350
# extra time points a ns in the lane. A B-source pwl(time, ...) sets none. Past
# its last point it keeps the last slope, so it ends on a flat stretch.
TAIL = 1e-6
PER_LINE = 6


class StimulusError(ValueError):
    pass


def source(name, node, points):
    """A B-source following the (time, volts) corners in `points`, flat past the last one."""
    if not name[:1].lower() == "b":
        raise StimulusError(f"{name}: a breakless source is a B-source, its name starts with B")
    if not points:
        raise StimulusError(f"{name}: no points")
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise StimulusError(f"{name}: times must rise from point to point")
    if times[0] > 0:
        points = [(0.0, points[0][1])] + list(points)
    points = list(points) + [(points[-1][0] + TAIL, points[-1][1])]
    pairs = [f"{t:.6e}, {v:.5g}" for t, v in points]
    lines = [f"{name} {node} 0 V=pwl(time,"]
    for start in range(0, len(pairs), PER_LINE):
        chunk = ", ".join(pairs[start:start + PER_LINE])
        last = start + PER_LINE >= len(pairs)
        lines.append(f"+ {chunk}" + (")" if last else ","))
    return "\n".join(lines)


def steps(levels, t_first, period, high, edge, invert=False):
    """Corners of a waveform holding levels[k] from t_first + k*period, with linear edges."""
    if invert:
        levels = [1 - level for level in levels]
    points = [(0.0, levels[0] * high)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            t = t_first + k * period
            points.append((t - edge / 2, levels[k - 1] * high))
            points.append((t + edge / 2, levels[k] * high))
    return points


def clock(t_rise, period, high, edge, t_stop, invert=False):
    """Corners of a square wave of 50 % duty that first rises at t_rise and runs past t_stop."""
    low, top = (high, 0.0) if invert else (0.0, high)
    points = [(0.0, low)] if t_rise > 0 else []
    t = t_rise
    while t < t_stop + period:
        points += [(t, low), (t + edge, top), (t + period / 2, top), (t + period / 2 + edge, low)]
        t += period
    return points


def points_of(text, name):
    """Times and values of the source `name` in a deck's text, for tests and checks."""
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.split()[:1] == [name]), None)
    if start is None:
        raise StimulusError(f"no source {name}")
    body = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    joined = " ".join(body)
    match = re.search(r"pwl\(time,(.*)\)\s*$", joined)
    if not match:
        raise StimulusError(f"{name} is no breakless pwl source")
    values = [float(field) for field in match.group(1).split(",")]
    if len(values) % 2:
        raise StimulusError(f"{name} has an odd count of numbers")
    return np.array(values[0::2]), np.array(values[1::2])


def corner_sources(text):
    """Names of the V and I sources in a deck's text that are PWL or PULSE, each setting breakpoints."""
    elements = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and elements:
            elements[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            elements.append(stripped)
    names = []
    for element in elements:
        if element[:1] in "VvIi" and re.search(r"\b(pwl|pulse)\s*\(", element, re.I):
            names.append(element.split()[0])
    return names
