"""ngspice raw files"""

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


HEADER_KEYS = ("title", "date", "command", "plotname", "flags",
               "no. variables", "no. points", "option", "dimensions")


def read_raw(path, names=(), plot=None, real=True):
    """Vectors of one plot of an ngspice raw file, keyed by ngspice's lower-case names.

    Binary and ASCII files are read. With several plots in the file, `plot` picks
    the one whose Plotname starts with it; otherwise there must be exactly one.
    Every name in `names` must be present. Complex data raises unless `real` is False.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data:
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        header, vectors, position = _read_plot(data, position, path)
        plots.append((header, vectors))

    if plot is not None:
        chosen = [p for p in plots if p[0]["plotname"].lower().startswith(plot.lower())]
        if len(chosen) != 1:
            found = ", ".join(p[0]["plotname"] for p in plots)
            raise RawError(f"{path}: {len(chosen)} plots named {plot!r} (plots: {found})")
        header, vectors = chosen[0]
    elif len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots in the file, name the one to read")
    else:
        header, vectors = plots[0]

    if header["complex"] and real:
        raise RawError(f"{path}: plot {header['plotname']!r} holds complex data, real expected")

    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise RawError(f"{path}: no vector {', '.join(missing)} "
                       f"(vectors: {', '.join(vectors)})")

    if "time" in vectors:
        time = vectors["time"].real
        if np.any(np.diff(time) < 0):
            raise RawError(f"{path}: time runs backwards")
    return vectors


def _read_plot(data, position, path):
    header = {"complex": False}
    variables = []
    count = points = None

    # header lines up to Values: or Binary:
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: garbled header near byte {position}") from None
        position = end + 1
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if key in ("values", "binary") and colon:
            if value.strip():
                raise RawError(f"{path}: unexpected text after {key}: {value!r}")
            mode = key
            break
        if key == "variables" and colon:
            if count is None:
                raise RawError(f"{path}: variables listed before their count")
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                try:
                    fields = data[position:end].decode("ascii").split()
                except UnicodeDecodeError:
                    raise RawError(f"{path}: garbled variable line {index}") from None
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: bad variable line {index}: {' '.join(fields)!r}")
                variables.append(fields[1].lower())
            continue
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"{path}: unparsed header line {line!r}")
        value = value.strip()
        if key == "no. variables":
            count = _count(value, "variables", path)
        elif key == "no. points":
            points = _count(value, "points", path)
        elif key == "flags":
            flags = value.lower().split()
            if not ({"real", "complex"} & set(flags)):
                raise RawError(f"{path}: unknown flags {value!r}")
            header["complex"] = "complex" in flags
        header[key] = value

    if count is None or points is None or not variables:
        raise RawError(f"{path}: header lacks its variable or point count")
    if "plotname" not in header:
        raise RawError(f"{path}: header has no plot name")
    if len(set(variables)) != len(variables):
        raise RawError(f"{path}: a variable is listed twice")

    if mode == "binary":
        values, position = _binary_values(data, position, count, points, header["complex"], path)
    else:
        values, position = _ascii_values(data, position, count, points, header["complex"], path)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    vectors = {name: values[:, index].copy() for index, name in enumerate(variables)}
    if not header["complex"]:
        vectors = {name: vector.real for name, vector in vectors.items()}
    return header, vectors, position


def _count(text, what, path):
    try:
        value = int(text)
    except ValueError:
        raise RawError(f"{path}: unparsed count of {what} {text!r}") from None
    if value < 1:
        raise RawError(f"{path}: {value} {what}")
    return value


def _binary_values(data, position, count, points, complex_data, path):
    width = 16 if complex_data else 8
    size = count * points * width
    if len(data) - position < size:
        raise RawError(f"{path}: binary data truncated ({len(data) - position} of {size} bytes)")
    raw = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = raw[0::2] + 1j * raw[1::2]
    else:
        values = raw.astype(complex)
    return values.reshape(points, count), position + size


def _ascii_values(data, position, count, points, complex_data, path):
    values = np.empty((points, count), dtype=complex)
    index = 0
    lines = data[position:].split(b"\n")
    used = 0
    for used, line in enumerate(lines, 1):
        text = line.decode("ascii", errors="replace").strip()
        if not text:
            if index == points * count:
                break
            continue
        if index == points * count:
            # the next plot's header
            used -= 1
            break
        fields = text.split()
        if index % count == 0:
            if len(fields) != 2 or fields[0] != str(index // count):
                raise RawError(f"{path}: bad point line {text!r} at point {index // count}")
            fields = fields[1:]
        elif len(fields) != 1:
            raise RawError(f"{path}: bad value line {text!r} at point {index // count}")
        values[index // count, index % count] = _ascii_number(fields[0], complex_data, path)
        index += 1
    if index != points * count:
        raise RawError(f"{path}: ASCII data truncated ({index} of {points * count} values)")
    consumed = sum(len(line) + 1 for line in lines[:used])
    return values, min(position + consumed, len(data))


def _ascii_number(text, complex_data, path):
    try:
        if complex_data:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawError(f"{path}: unparsed value {text!r}") from None


def interpolate(t, y, at):
    """y at times `at`, linear, refusing times outside the waveform."""
    t = np.asarray(t, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise ValueError(f"times {at.min():.4g} to {at.max():.4g} s fall outside "
                         f"the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(at, t, np.asarray(y, dtype=float))


def crossings(t, y, level, rising=True, hysteresis=0.0):
    """Times where y crosses `level` in one direction, linearly interpolated.

    After a crossing, y must return beyond `level` by `hysteresis` before the
    next one counts, so ringing on a slow edge gives one crossing.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not rising:
        y, level = -y, -level
    below = y < level
    candidates = np.flatnonzero(below[:-1] & ~below[1:]) + 1
    low = np.flatnonzero(y < level - hysteresis) if hysteresis > 0 else np.flatnonzero(below)

    # keep a crossing only when the waveform was low since the last one kept
    kept = []
    last = -1
    for k in candidates:
        index = np.searchsorted(low, last, side="right")
        if index < len(low) and low[index] < k:
            kept.append(k)
            last = k
    kept = np.array(kept, dtype=int)
    if not len(kept):
        return np.array([])
    y0, y1 = y[kept - 1], y[kept]
    return t[kept - 1] + (level - y0) / (y1 - y0) * (t[kept] - t[kept - 1])
