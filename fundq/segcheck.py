"""Lane segments against one run over the same bits"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fundq import bench, converge, lane, prbs, spice
from fundq.spice import ROOT, SimulationError, log

WORDS = 2
GRID = 0.1e-12


def transmit_timing(corner, folder, codes):
    """Serializer-to-pad and aggressor delays from the lane's transmit pass."""
    timing = lane.Timing(t_stop=bench.TX_PASS_NS * 1e-9)
    wave, victim = bench.simulate_lane(corner, folder, codes, timing, bench.lane_bits(timing), transmit=True)
    t = wave["time"]
    tx_delay = bench.transmit_delay(t, wave["v(pad_tx)"], victim, timing, corner.vdd)
    agg_lag = bench.aggressor_lag(t, [wave["v(pad_agg0)"], wave["v(pad_agg2)"]], timing, corner.vdd)
    return tx_delay, agg_lag


def compare(whole, parts, plan, timing, vdd):
    """Words, strobe edges and slicer input of each segment against the one run at the same bits."""
    words, _ = bench.received_words(whole, vdd, timing.t_en8)
    rows = []
    for segment, wave in zip(plan, parts):
        mine, _ = bench.received_words(wave, vdd, timing.t_en8)
        shift = segment.offset * lane.UI
        first = segment.offset // prbs.WORD_BITS
        theirs = words[first:first + WORDS]
        if len(mine) < WORDS or len(theirs) < WORDS:
            raise SimulationError(f"segment {segment.index}: {len(mine)} and {len(theirs)} words, {WORDS} needed")
        differing = sum(bin(a ^ b).count("1") for a, b in zip(mine[:WORDS], theirs))

        # slicer input and strobe edges over the segment's eye window
        window = bench.eye_window(timing, WORDS)
        grid = np.arange(window[0], window[1], GRID)
        v_mine = np.interp(grid, wave["time"], wave["v(pad_rx)"] - wave["v(vref)"])
        v_theirs = np.interp(grid + shift, whole["time"], whole["v(pad_rx)"] - whole["v(vref)"])
        edge = 0.0
        for name in ("v(clk_e)", "v(clk_o)"):
            ours = converge.edges(wave["time"], wave[name], vdd, window)
            others = converge.edges(whole["time"], whole[name], vdd, (window[0] + shift, window[1] + shift))
            others = {rising: e - shift for rising, e in others.items()}
            edge = max(edge, converge.edge_error(others, ours))
        rows.append((segment, differing, float(np.max(np.abs(v_mine - v_theirs))), edge))
    return rows


def main():
    parser = argparse.ArgumentParser(description="two lane segments against one run over the same bits")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default=None,
                        help="codes as 'pd=23 pu=18 vref=32 ...'; without it the run trains on the model first")
    parser.add_argument("--dir", default=None)
    args = parser.parse_args()

    corner = spice.Corner(args.corner)
    if corner.under_signoff:
        raise SystemExit("the segment check is a study outside signoff")
    folder = Path(args.dir or ROOT / "build" / "runs" / f"segcheck.{corner.name}")
    codes = converge.trained_or_given(corner, args.codes, folder)
    vdd = corner.vdd

    # timing from the transmit pass
    tx_delay, agg_lag = transmit_timing(corner, folder / "transmit", codes)
    log(f"segcheck: serializer to pad {tx_delay * 1e12:.1f} ps, aggressor lag {agg_lag * 1e12:.1f} ps")
    plan = bench.segment_plan(count=2, words=WORDS)
    timing = lane.Timing(tx_delay=tx_delay, agg_lag=agg_lag)
    whole_timing = lane.Timing(tx_delay=tx_delay, agg_lag=agg_lag)
    timing.t_stop = bench.segment_stop(timing, WORDS)
    whole_timing.t_stop = bench.segment_stop(whole_timing, 2 * WORDS)

    # one run and two segments side by side
    jobs = [("whole", whole_timing, 0)] + [(f"segment{s.index}", timing, s.offset) for s in plan]

    def job(entry):
        name, run_timing, offset = entry
        wave, _ = bench.simulate_lane(corner, folder / name, codes, run_timing, bench.lane_bits(run_timing),
                                      offset=offset)
        return wave

    with ThreadPoolExecutor(max_workers=min(3, os.cpu_count() or 1)) as pool:
        waves = list(pool.map(job, jobs))

    print(f"segments of {timing.t_stop * 1e9:.2f} ns against one run of {whole_timing.t_stop * 1e9:.2f} ns "
          f"at {corner.name}, {WORDS} words a segment")
    for segment, differing, volts, edge in compare(waves[0], waves[1:], plan, timing, vdd):
        print(f"segment {segment.index} (streams from bit {segment.offset}): {differing} of "
              f"{WORDS * prbs.WORD_BITS} decisions differ, slicer input within {volts * 1e3:.3f} mV, "
              f"strobe edges within {edge * 1e12:.3f} ps", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
