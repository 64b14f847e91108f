"""Eye plot of a lane run"""

import argparse
import sys
from pathlib import Path

import numpy as np

from fundq import bench, eye, lane, raw


def segments(run):
    """Waveforms, victim bits and eye windows of every counted segment of a lane run."""
    folders = sorted(Path(run).glob("segment*"))
    if not folders:
        raise SystemExit(f"{run} holds no counted segment")
    found = []
    for folder in folders:
        wave = raw.read_raw(folder / "lane.raw", ["v(pad_rx)", "v(vref)"])
        stimulus = (folder / "lane_stimulus.spice").read_text()
        t_stop = float(stimulus.split(".tran")[1].split()[1].rstrip("n")) * 1e-9
        timing = lane.Timing(t_stop=t_stop)
        offset = int((folder / "stream_offset.txt").read_text())
        victim, _, _ = bench.victim_and_aggressors(bench.lane_bits(timing), offset)
        found.append((wave, victim, timing))
    return found


def eye_plot(run, out, corner_name):
    """Fold v(pad_rx) - v(vref) of every counted segment of a lane run on two UIs around its best phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = segments(run)
    timing = runs[0][2]
    window = bench.eye_window(timing)
    traces = [eye.Trace(w["time"], w["v(pad_rx)"] - w["v(vref)"], np.asarray(victim), window)
              for w, victim, _ in runs]
    measured = eye.measure_eyes(traces, range(0, 8), ui=lane.UI, origin=bench.origin(timing))
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=80)
    for trace in traces:
        plot_folded(axes, trace, bench.origin(timing) + measured.delay_ps * 1e-12)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("v(pad) - v(vref) (mV)")
    bits = sum(round((tr.window[1] - tr.window[0]) / lane.UI) for tr in traces)
    axes.set_title(f"slicer input, {corner_name}, {bits} UI: {measured.height_mv:.0f} mV, "
                   f"{measured.width_ui:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}", file=sys.stderr)


def plot_folded(axes, trace, centre):
    t = np.asarray(trace.t)
    window = trace.window

    # fold around the eye centre
    keep = (t >= window[0]) & (t <= window[1])
    folded = np.mod(t[keep] - centre + lane.UI, 2 * lane.UI) - lane.UI
    v = np.asarray(trace.v)[keep]
    breaks = np.where(np.diff(folded) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(folded, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)


def main():
    parser = argparse.ArgumentParser(description="eye plot of the counted segments of a lane run")
    parser.add_argument("run", help="folder of a lane run, holding segment0, segment1 and so on")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    eye_plot(args.run, args.out, args.corner)


if __name__ == "__main__":
    main()
