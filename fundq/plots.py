"""Eye plot of a lane run"""

import argparse
import sys
from pathlib import Path

import numpy as np

from fundq import bench, eye, lane, raw, spice


def segments(run):
    """Waveforms, victim bits and timing of every counted segment of a lane run."""
    folders = sorted(Path(run).glob("segment*"))
    if not folders:
        raise SystemExit(f"{run} holds no counted segment")
    found = []
    for folder in folders:
        wave = raw.read_raw(folder / "lane.raw", ["v(pad_rx)", "v(vref)", "v(clk_e)", "v(clk_o)"])
        stimulus = (folder / "lane_stimulus.spice").read_text()
        t_stop = float(stimulus.split(".tran")[1].split()[1].rstrip("n")) * 1e-9
        timing = lane.Timing(t_stop=t_stop)
        offset = int((folder / "stream_offset.txt").read_text())
        victim, _, _ = bench.victim_and_aggressors(bench.lane_bits(timing), offset)
        found.append((wave, victim, timing))
    return found


def slicer_runs(runs, vdd):
    """Each segment's eye trace and its slicers' clock edges, as the lane bench folds them."""
    window = bench.eye_window(runs[0][2])
    folded = []
    for wave, victim, _ in runs:
        t = wave["time"]
        trace = eye.Trace(t, wave["v(pad_rx)"] - wave["v(vref)"], np.asarray(victim), window)
        edges = {"even": bench.clock_edges(t, wave["v(clk_e)"], vdd), "odd": bench.clock_edges(t, wave["v(clk_o)"], vdd)}
        folded.append((trace, edges))
    return folded


def eye_plot(run, out, corner_name):
    """v(pad_rx) - v(vref) of every counted segment over one strobe period, with each slicer's instant and box.

    The fold starts half a UI before the even slicer's mean sampling instant.
    Each slicer's instant is its clock pin's rising edge plus the clock-to-sample
    delay of the run's own parameter file, and its box of 100 mV by 0.5 UI sits
    where the mask measurement placed it in voltage.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    runs = segments(run)
    timing = runs[0][2]
    folded = slicer_runs(runs, spice.Corner(corner_name).vdd)
    delays = bench.sample_delays(Path(run) / "blocks" / "params.txt")
    masks = bench.slicer_masks(folded, timing, None, delays)

    # mean instant of each slicer on the strobe period
    period = 2 * lane.UI
    start = bench.origin(timing)
    delay_of = {"even": delays[0], "odd": delays[1]}
    instants = {side: np.concatenate([edges[side] for _, edges in folded]) + delay_of[side] for side in delay_of}
    phase = {side: bench.circular_phase(instants[side], start, period) for side in instants}
    centre = start + phase["even"]
    odd_at = (phase["odd"] - phase["even"]) % period

    figure, axes = plt.subplots(figsize=(6.2, 3.4), dpi=80)
    for trace, _ in folded:
        plot_folded(axes, trace, centre, period)
    for side, at in (("even", 0.0), ("odd", odd_at)):
        mask = masks[side]
        colour = "tab:green" if mask.width_ui >= 0.5 else "tab:red"
        axes.axvline(at * 1e12, color="black", linewidth=0.8, linestyle="--")
        axes.add_patch(Rectangle(((at - lane.UI / 4) * 1e12, mask.centre_mv - bench.EYE_LEVEL_V * 1e3 / 2),
                                 lane.UI / 2 * 1e12, bench.EYE_LEVEL_V * 1e3, fill=False, edgecolor=colour,
                                 linewidth=1.4))
        axes.annotate(f"{side} {mask.width_ui:.2f} UI", ((at - lane.UI / 4) * 1e12,
                                                         mask.centre_mv + bench.EYE_LEVEL_V * 1e3 / 2 + 8),
                      fontsize=7, color=colour)
    axes.set_xlim(-lane.UI / 2 * 1e12, (period - lane.UI / 2) * 1e12)
    axes.set_xlabel("time from the even slicer's sampling instant (ps)")
    axes.set_ylabel("v(pad) - v(vref) (mV)")
    bits = sum(round((trace.window[1] - trace.window[0]) / lane.UI) for trace, _ in folded)
    axes.set_title(f"slicer input, {corner_name}, {bits} UI\n100 mV by 0.5 UI boxes at the sampling instants, "
                   f"{delays[0] * 1e12:.1f} and {delays[1] * 1e12:.1f} ps after the clock edges", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}", file=sys.stderr)
    for side in ("even", "odd"):
        print(f"plots: {side} slicer {masks[side].height_mv:.1f} mV, box {masks[side].width_ui:.3f} UI",
              file=sys.stderr)


def plot_folded(axes, trace, centre, period):
    t = np.asarray(trace.t)
    window = trace.window

    # fold on the strobe period, from half a UI before the centre
    keep = (t >= window[0]) & (t <= window[1])
    folded = np.mod(t[keep] - centre + lane.UI / 2, period) - lane.UI / 2
    v = np.asarray(trace.v)[keep]
    breaks = np.where(np.diff(folded) < 0)[0] + 1
    for piece_t, piece_v in zip(np.split(folded, breaks), np.split(v, breaks)):
        axes.plot(piece_t * 1e12, piece_v * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5)


def main():
    parser = argparse.ArgumentParser(description="eye plot of the counted segments of a lane run")
    parser.add_argument("run", help="folder of a lane run, holding blocks, segment0, segment1 and so on")
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    eye_plot(args.run, args.out, args.corner)


if __name__ == "__main__":
    main()
