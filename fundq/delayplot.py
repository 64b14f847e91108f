"""Delay line code sweep plot"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from fundq import plotfile, spice
from fundq.delay import CODES, EDGES

TABLE = "delay_table.txt"
HEADER = ["code"] + [f"{label}_ps" for label in EDGES]
LABELS = {"out_rise": "out rising", "out_fall": "out falling", "outb_rise": "outb rising"}


class TableError(ValueError):
    pass


def read_table(path):
    """Codes and the delay of each edge in ps from the bench's delay_table.txt.

    The codes must be consecutive integers, at least two of them.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no delay table; run the delay bench first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != HEADER:
        raise TableError(f"{path}: the header is not '{' '.join(HEADER)}'")
    codes, rows = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} fields where the header has {len(HEADER)}")
        try:
            code = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise TableError(f"{path}:{number}: unparsed number in {line.strip()[:60]!r}")
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{path}:{number}: a delay that is not a positive number")
        codes.append(code)
        rows.append(values)
    if len(codes) < 2:
        raise TableError(f"{path}: {len(codes)} codes, too few for a step")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TableError(f"{path}: the codes are not consecutive from {codes[0]}")
    table = np.array(rows)
    return np.array(codes), {label: table[:, index] for index, label in enumerate(EDGES)}


def sweep_figures(delays):
    """Range of the slowest-moving edge and the largest and smallest step over every edge, in ps."""
    steps = np.concatenate([np.diff(delays[label]) for label in EDGES])
    return {"delay_range_ps": float(min(delays[label][-1] - delays[label][0] for label in EDGES)),
            "delay_step_max_ps": float(steps.max()),
            "delay_step_min_ps": float(steps.min())}


def corner_of(folder):
    """The corner named by a run folder (build/runs/delay.tt or .../delay/tt), or None."""
    known = spice.corners()
    folder = Path(folder).resolve()
    for candidate in (folder.name, folder.name.rsplit(".", 1)[-1]):
        if candidate in known:
            return candidate
    return None


def save_plot(codes, delays, found, corner_name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.0), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for label in EDGES:
        upper.plot(codes, delays[label], linewidth=1.0, label=LABELS[label])
        lower.plot(codes[1:], np.diff(delays[label]), linewidth=0.8, marker=".", markersize=2)
    where = f" at {corner_name}" if corner_name else ""
    upper.set_title(f"Strobe delay line{where}, schematic: range {found['delay_range_ps']:.1f} ps, "
                    f"step {found['delay_step_min_ps']:.2f} to {found['delay_step_max_ps']:.2f} ps",
                    fontsize=8)
    upper.set_ylabel("delay (ps)", fontsize=8)
    upper.legend(fontsize=7)
    lower.set_ylabel("step (ps)", fontsize=8)
    lower.set_xlabel("code", fontsize=8)
    lower.set_xlim(codes[0], codes[-1])
    lower.set_ylim(0, None)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    plotfile.save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="plot every code of a delay bench run")
    parser.add_argument("run", help="run folder of the delay bench, which holds delay_table.txt")
    parser.add_argument("--out", default=str(spice.ROOT / "doc" / "delay_codes.png"))
    parser.add_argument("--corner", default=None, help="corner for the title, from the folder name without it")
    args = parser.parse_args()

    try:
        codes, delays = read_table(Path(args.run) / TABLE)
        if list(codes) != list(range(CODES)):
            raise TableError(f"the table holds codes {codes[0]} to {codes[-1]}, not all {CODES}")
    except TableError as error:
        print(f"delayplot: {error}", file=sys.stderr)
        return 1

    found = sweep_figures(delays)
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    for label in EDGES:
        print(f"{label}_code0_ps = {delays[label][0]:.4g}")
        print(f"{label}_code{CODES - 1}_ps = {delays[label][-1]:.4g}")
    save_plot(codes, delays, found, args.corner or corner_of(args.run), args.out)
    print(f"delayplot: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
