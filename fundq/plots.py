"""Eye plot of a lane run"""

import argparse
import sys
from pathlib import Path

import numpy as np

from fundq import bench, eye, lane, raw


def eye_plot(run, out, corner_name, t_start=bench.LEAD_IN_NS * 1e-9):
    """Fold v(pad_rx) - v(vref) of a counted lane run on two UIs around its best phase."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = raw.read_raw(Path(run) / "lane.raw", ["v(pad_rx)", "v(vref)"])
    t = wave["time"]
    stimulus = (Path(run) / "lane_stimulus.spice").read_text()
    t_stop = float(stimulus.split(".tran")[1].split()[1].rstrip("n")) * 1e-9
    timing = lane.Timing(t_stop=t_stop)
    victim, _, _ = bench.victim_and_aggressors(bench.lane_bits(timing))
    window = (t_start, t_stop - 0.2e-9)
    measured = bench.slicer_eye(wave, victim, timing, window)

    # fold around the eye centre
    centre = bench.origin(timing) + measured.delay_ps * 1e-12
    keep = (t >= window[0]) & (t <= window[1])
    folded = np.mod(t[keep] - centre + lane.UI, 2 * lane.UI) - lane.UI
    v = (wave["v(pad_rx)"] - wave["v(vref)"])[keep]
    order = np.argsort(t[keep])
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=80)
    breaks = np.where(np.diff(folded[order]) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(folded[order], breaks), np.split(v[order], breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time from eye centre (ps)")
    axes.set_ylabel("v(pad) - v(vref) (mV)")
    axes.set_title(f"slicer input, {corner_name}: {measured.height_mv:.0f} mV, {measured.width_ui:.2f} UI",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="eye plot of a counted lane run")
    parser.add_argument("run", help="folder of a counted lane run, holding lane.raw")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    eye_plot(args.run, args.out, args.corner)


if __name__ == "__main__":
    main()
